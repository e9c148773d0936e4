Clock generator
===============

pf_clkgen takes the CLK pin (driven by a kit sg13g2_buf_4) and drives the two comparator clock
lines, CLKC in phase with CLK and CLKCB in antiphase, plus the register clock CK. An input
inverter feeds a splitter. The CLKC side is one more inverter, and the CLKCB side is an always-on
transmission gate standing in for that inverter's delay, so both sides leave node A together. Weak
cross-coupled inverters pull the two split nodes into step. Each side then has a pre-driver at
fanout 3 and a spine driver at fanout 4. The spine is fed from its middle, so the comparators at
both ends see the same wire.

The CLKC line carries about 0.75 pF (0.5 pF of wire and the tail and reset gates of 31 comparators)
and CLKCB about 0.55 pF (wire and the latch tails). The CLKCB driver is therefore 3/4 the width of
the CLKC driver, so that both lines have the same edges. With equal drivers CLKCB ran 21 ps ahead
of CLKC on the evaluate edge.

Ports
-----

======  =========  ==============================================
Port    Direction  Description
======  =========  ==============================================
CLK     input      250 MHz, 50% duty
CLKC    output     comparator clock, first-stage tails and resets
CLKCB   output     comparator clock, inverted, latch tails
CK      output     register clock, about 30 fF
VDD     supply     1.2 V
VSS     supply     ground
======  =========  ==============================================

Results
-------

From ``signoff sim`` of the clkgen bench (benches/clkgen.sp) at tt, 1.2 V, 27 C, schematic. The
bench loads each line with 31 pf_cmp and pf_srlatch slices on a four-segment RC spine each side
of the middle and measures the second clock cycle.

==============================================  ==============  ========
Figure                                          Measured        Budget
==============================================  ==============  ========
skew between comparators, evaluate edge         3.4 ps          5 ps
skew between comparators, reset edge            3.3 ps          5 ps
CLKC to CLKCB at one comparator, evaluate edge  9.6 ps
CLKC to CLKCB at one comparator, reset edge     2.8 ps
CLK pin to the spine middle                     298 ps
CLKC 10-90% rise and fall, spine end            221 and 195 ps
CLKCB 10-90% rise and fall, spine end           216 and 196 ps
CK delay from the CLK pin                       106 ps
power at 250 MHz                                0.585 mW        0.5 mW
==============================================  ==============  ========

The skew between comparators is the spread of one line's edge along the spine. The offset between
CLKC and CLKCB is common to every comparator, and it only moves the latch enable against the
start of integration, so it is printed apart (pair_eval_ps, pair_reset_ps).

The power misses its 0.5 mW budget by 17%. The two lines alone take about 0.47 mW
(1.3 pF at 1.2 V and 250 MHz, an estimate from the wire and gate loads above), so the drivers have
about 30 uW left, which is less than their own gate and drain charge. The budget can only be met
with less load, for example a narrower spine wire or smaller clocked devices in pf_cmp. The
total power row (4 mW) has room for the difference.

The same bench at the other corners (``signoff sim`` with ``--corner``, schematic):

=======  ==========  ==========  ==========  =========  ========
Corner   Skew        Pair,       Pair,       Delay      Power
                     evaluate    reset
=======  ==========  ==========  ==========  =========  ========
tt       3.4 ps      9.6 ps      2.8 ps      298 ps     0.585 mW
ss_hot   3.3 ps      7.2 ps      7.1 ps      468 ps     0.465 mW
ss_cold  3.2 ps      8.5 ps      0.0 ps      458 ps     0.464 mW
ff_hot   3.4 ps      0.9 ps      13.5 ps     223 ps     0.727 mW
=======  ==========  ==========  ==========  =========  ========

The skew stays within 3.5 ps at every corner, since it comes from the spine's RC. The pair offset
moves with the balance of NMOS and PMOS drive and is largest on the reset edge at ff_hot.
