First cut of the previous-decision bench
========================================

The first prevdec deck failed in three ways before it gave a figure.

Operating point in the hold half
--------------------------------

Every node came out as nan and the transient stopped at its first step. With CLK low at t=0 the
same deck converged. In the hold half both input switches are off, so each hold node has no DC
path at all. The deck now sets rshunt=1e12. Its 1 pA moves a 40 fF hold node by well under
0.1 uV in a hold half, and it is the same in all four copies.

Supply node rewritten
---------------------

The copies' instance lines ended in vdd past their hundredth character, where ngspice-45 turns a
node named like a .param into its value. The supply and ground ports now come first.

Previous decision from a different input
----------------------------------------

The first cut made the previous decision by moving the input 8 mV above or below the searched
level for the first sample. At ss_cold the thresholds after a high and a low decision came out
9.3 mV apart, and VIN's share differed by 2.2 mV between the two copies at the second sampling
instant, so the figure measured the input's own tracking memory of the step, which the
frontend_settled row covers. The first sample at the searched level plus 8 mV also decided low
at ss_cold, so that copy's latch was in the wrong state. The deck now keeps one input level for
both samples and forces the first decision with a bench switch that holds the losing output at
VSS. The same switch on both outputs gives the copies without a decision.

Metastable read at the end of the search
----------------------------------------

With the column's 9.5 fF on each input share, the ss_cold run stopped with one undecided read:
in one of the last bisection steps the input sat within 0.05 mV of the threshold and the
outputs had split by under 10 mV when the deck read them, 1.7 ns after CLK. The deck now counts
an undecided read as a failure only while the bracket is wider than 1 mV, and takes the split's
sign inside it, which moves the threshold by less than the bracket. The figure at ss_cold is
0.146 mV.
