SR latch over its delay budget at the slow corners
==================================================

The latch deck of sizing/sweep.py gives 112.7 to 115.4 ps at ss_hot and ss_cold for both edges
of T, against 100 ps. The latch with direct reset before it gave 117.4 ps rising and 109.1 ps
falling at ss_cold.

Cause
-----

The deck drives OUTP and OUTN from kit inv_1 cells, whose edge into the latch's inputs takes
50 to 80 ps from 10 to 90% at ss_cold. The NMOS threshold there (0.52 V) is close to half of
1.08 V, so the filter only starts to pull SPB or SNB low after the input has crossed the point
that the delay is measured from, and about 50 ps of each edge is spent in the first stage.

Attempts
--------

Each was run at ss_cold in the same deck.

- An inverter from SNB to the reset driver, in place of the PMOS pass, made the reset path three
  stages. T fell in 124 to 138 ps.
- The PMOS pass on its own, with every width from 0.4 to 1.0 um, traded the edges against each
  other. A wider pass loads the winning output with the charge of its set node, which slows that
  output's own edge and the set path with it.
- Filter NMOS devices of L 0.26 um, whose threshold is 0.1 V lower at ss_cold, gained up to 3 ps
  on the set edge and lost as much on the reset edge.
- Filter NMOS devices of 1.2 um with a 1.6 um set driver gave the fastest set edge (100 to 105 ps)
  and a reset edge of 128 to 140 ps.

Fix
---

Not fixed. The widths in cells/pf_srlatch.spice balance the two edges at 113.4 and 115.4 ps
(ss_cold). The encoder's rows at ss_hot still hold, with encoder_delay at 1.035 ns.
