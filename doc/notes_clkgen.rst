Clock generator
===============

pf_clkgen takes the CLK pin (driven by a kit sg13g2_buf_4) and drives four spines to the 31
slices: the comparator clocks CLKC (in phase with CLK) and CLKCB (antiphase), and the sampling
clocks SMP and SMPB, which are high and low while the slices track. It also drives the register
clock CK (about 30 fF: five kit flip-flops and pf_evaltime). Every spine is fed from its middle,
so the slices at both ends see the same wire.

Input delay
-----------

Every clock starts from CLKD, the CLK pin after four inverters, two of them at L = 0.5 um. Each
slice's hold node follows VIN through its share of the 100 ohm source and its switch, about
0.3 ns behind at tt, so without the delay the converter's effective sampling instant fell about
0.1 ns before the CLK pin's edge, outside the 0 to 0.6 ns window in which the whole-converter
benches fit it. The delay adds 385 ps at tt (476 ps at ss_cold, 591 ps at ss_hot, 360 ps at
ff_hot) to every output alike, so the clocks keep their timing against each other, and the CLK
pin sees one small inverter.

Comparator clocks
-----------------

An input inverter feeds a splitter. The CLKC side is one more inverter, and the CLKCB side is an
always-on transmission gate standing in for that inverter's delay, so both sides leave node A
together. Weak cross-coupled inverters pull the two split nodes into step. Each side then has a
pre-driver and a spine driver.

CLKC carries about 0.87 pF (0.5 pF of wire and the 3 um foot and two reset devices of 31 slices)
and CLKCB about 0.55 pF (wire and the latch tails), measured as the charge each driver delivers on
its rising edge. The CLKCB driver is therefore about 2/3 the width of the CLKC driver, so that both
lines have similar edges. CK comes from the pin through its own two inverters, and pf_evaltime
relies on CLKC falling about 200 ps after CK at tt, so any change to the CLKC chain is checked
against the CK delay as well.

Sampling clocks
---------------

A slice samples when its last input switch turns off, the NMOS once SMP is below VIN + Vtn and
the PMOS once SMPB is above VIN - \|Vtp\|. At tap 1 both conduct at tt and ff_hot and only the
PMOS at the slow corners. At tap 31 only the PMOS conducts, and it turns off only halfway up
SMPB's edge, later than at tap 1. A slow SMPB edge therefore spreads the sampling instants along
the ladder, so we drive SMPB with edges of 29 to 51 ps and SMP with edges of 36 to 56 ps.

The sampling edge has its own chain from the pin: an inverter (SA), a splitter like the one on the
comparator clocks (SR through an inverter, SF through a pass gate), and a pre-driver on each side.
GUP drives only SMPB's pull-up and GDN only SMP's pull-down, so each chain carries the gate of the
one device whose edge it times. The pass gate is narrower than the inverter it stands in for,
which keeps the 50% points of SMP and SMPB within 5 ps of each other at every corner. The
alignment keeps the NMOS and PMOS switches' turn-off instants together, but their charge does not
cancel: it still pulls VIN and the taps down for a short time at each sampling edge.

The tracking edge comes from TRK, the NOR of the CLK pin and CLKC. It drives SMPB's pull-down,
and TRKB (a NAND of TRK and SA) drives SMP's pull-up. Tracking therefore follows CLKC's own fall
past an NMOS threshold, which is also where the slices' feet turn off. The NMOS on CLKC in the NOR
is small, so TRK rises early in CLKC's fall and tracking starts 54 to 253 ps after the far feet are
off. At the sampling edge the tracking devices' gates cross 50% at least 20 ps before the sampling
devices' gates, and after CLK falls the sampling devices are off at least 40 ps before the
tracking devices turn on (ff_hot, the tightest corner). Between
those two turns (after CLK falls and before tracking starts) both lines are held by a weak
cross-coupled pair.

Ports
-----

======  =========  ===================================================================
Port    Direction  Description
======  =========  ===================================================================
CLK     input      250 MHz, 50% duty
CLKC    output     comparator clock, first-stage feet and resets
CLKCB   output     comparator clock, inverted, latch tails
SMP     output     sampling clock to the slices' NMOS input switches, high while tracking
SMPB    output     sampling clock to the slices' PMOS input switches, low while tracking
CK      output     register clock, about 30 fF
VDD     supply     1.2 V
VSS     supply     ground
======  =========  ===================================================================

Bench
-----

The clkgen bench (benches/clkgen.sp) holds all four spines as RC segments from their middle, four
each side. CLKC and CLKCB each have 0.5 pF of wire and 15 ohm a side, and SMP and SMPB each
64 fF and 60 ohm a side (300 um of 0.5 um Metal3). Slices 1 and 31 sit at the two ends with the levels of
taps 1 and 31 (0.6625 and 1.0375 V, through 3.1 kohm on INP and 10 ohm on INN), and the other 29
slices are at mid-scale. The second clock cycle is measured.

The switch and foot thresholds are not taken from the sizing tables. The bench reads the model's
own vth of each switch and foot in slices 1 and 31 at its bias during the transient, so the body
effect and the drain voltage are included at every corner. A switch conducts while its gate is
past that threshold from the lower (NMOS) or higher (PMOS) of its two terminals. The bench prints
when the last conducting switch of each end slice turns off, when that slice's foot turns on, and
the margin between them, and after the reset, how long after the foot turns off the first switch
turns on again. A switch that never conducts while tracking (the NMOS at tap 31, and at tap 1 at
both slow corners) is left out, and a slice with no conducting switch stops the run.

Results
-------

From ``signoff sim`` of the clkgen bench at each corner, schematic, with the slice's 3 um foot and
the input delay. Times are from the CLK pin's 50% point.

======================================================  ========  ========  ========  ========  ============
Figure                                                  tt        ss_hot    ss_cold   ff_hot    Budget
======================================================  ========  ========  ========  ========  ============
last switch off, slice 1 (switch_off_1_ps)              536 ps    827 ps    710 ps    471 ps
last switch off, slice 31 (switch_off_31_ps)            549 ps    848 ps    731 ps    481 ps
foot on, slices 1 and 31 (foot_on_1_ps)                 680 ps    1070 ps   962 ps    568 ps
margin, worse slice (margin_ps)                         130 ps    221 ps    230 ps    87 ps     at least 20 ps
SMPB 10-90% at the far end (smpb_rise_ps)               35 ps     51 ps     47 ps     29 ps     50 ps at ss_cold
SMP 90-10% at the far end (smp_fall_ps)                 39 ps     56 ps     50 ps     35 ps
SMPB minus SMP at 50% (smp_align_ps)                    4.4 ps    2.5 ps    -1.0 ps   3.5 ps
turn-off spread, slice 31 minus 1 (switch_spread_ps)    13 ps     22 ps     21 ps     10 ps
tracking start after the foot is off (track_start_ps)   127 ps    213 ps    246 ps    59 ps     after it
tracking window, worse slice (track_time_ps)            1642 ps   1444 ps   1416 ps   1754 ps
skew between comparators (skew_ps)                      3.4 ps    3.3 ps    3.2 ps    3.7 ps    5 ps
CLK pin to CLKC rising, middle (delay_ps)               700 ps    1085 ps   963 ps    597 ps
CLK pin to CK rising (ck_delay_ps)                      514 ps    797 ps    684 ps    454 ps
CK fall to CLKC fall, far end (reset_after_ck_ps)       203 ps    314 ps    308 ps    154 ps
power at 250 MHz (power_mw)                             1.059 mW  0.836 mW  0.833 mW  1.349 mW  0.7 mW at tt
======================================================  ========  ========  ========  ========  ============

The thresholds read by the bench are 0.51, 0.52, 0.57 and 0.42 V for the NMOS at tap 1, 0.46,
0.45, 0.54 and 0.36 V for the PMOS at tap 31, and 0.46, 0.47, 0.52 and 0.36 V for the foot (tt,
ss_hot, ss_cold, ff_hot). At both slow corners the NMOS at tap 1 never conducts, so the PMOS alone
samples there.

The offset between CLKC and CLKCB is common to every comparator and is printed apart
(pair_eval_ps 0.8 to 6.8 ps, pair_reset_ps 1.4 to 13.3 ps). The tracking edges of SMP and SMPB
are not aligned (SMP rises 32 to 70 ps after SMPB falls, smp_align_track_ps), since TRKB comes a
stage after TRK. Only the PMOS conducts at tap 31, and at tap 1 the window is counted from the
first switch on.

The earlier sampling chain (a NOR and a pass-gate splitter into both drivers, before the input
delay) was run through the same bench with the same slices (``signoff sim`` at tt and ff_hot, schematic). It gave SMPB a
199 ps edge, a 74 ps turn-off spread, a 64 ps margin (24 ps at ff_hot) and a tracking start
347 ps after the feet were off, at 0.847 mW at tt.

Power
-----

The power budget is not met. The charge each driver delivers on its rising edge at tt is
1.03 pC on CLKC, 0.66 pC on CLKCB, 0.34 pC on SMP, 0.27 pC on SMPB and 0.04 pC on CK, which at
1.2 V and 250 MHz is 0.70 mW before any gate or drain inside the block. The rest (0.35 mW) is
the block's own gates, drains and crossover current, and about 0.25 mW of that is the sampling
chain, whose SMPB edge must stay within 50 ps at ss_cold.

The wire makes up 1.13 pF of the 1.95 pF. The 0.5 pF a line on CLKC and CLKCB is an estimate of
about 0.8 fF/um over 600 um. The kit's extraction rules for Metal3 (12 aF/um² and 31 aF/um of
fringe to substrate, 67 aF/um² over Metal2) give about 0.05 to 0.15 pF for a 2 um line of that
length before coupling to its neighbours, so the budget can be reached with a drawn and
extracted spine or with less load on the lines, not by resizing this block.
