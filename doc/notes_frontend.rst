Sampled front end
=================

The front end (netlist/pf_frontend.spice, typed out by netlist/gen_levels.py) holds the rppd
ladder pf_ladder, the clock generator pf_clkgen and the 31 comparator slices. VIN reaches all 31
slices on one node through the source's resistance (100 ohm on the converter's benches), and
slice k takes tap k of the ladder. The references come in through 10 ohm each.

Each slice samples both of its inputs. While SMP is high (and SMPB low) a CMOS switch on INP and
one on INN (NMOS 3 um, PMOS 2 um, L 0.13 um) connect VIN and the tap to a 40 fF cap_cmim hold
node (HP and HN). SMP falls shortly before the comparators' CLK rises, so the slice evaluates
what it held, and the pair's kick lands on its own two hold nodes, where it is common mode at
the slice's threshold. When CLK falls again the first stage resets, and once the feet are off
SMP rises and the hold capacitors track VIN and the tap for the next conversion.

Tracking is the part that the shared nodes see. At the start of every track phase 31 hold
capacitors, each still at the last sample, are connected to VIN at once, and each tap gets its
slice's 40 fF back. VIN recovers through its source, the taps through the ladder, and each hold
node through its switch. Everything must be back within 0.1 LSB (1.25 mV) of its settled value
when SMP falls, or the thresholds move with the previous code and the input's slope.

Budgets
-------

=====================  ===========================================================  =================
Item                   Budget                                                       Bench
=====================  ===========================================================  =================
switch                 on-resistance at most 2 kohm over 0.65 to 1.05 V at          switchres
                       ss_cold, body effect included
sampling edge          far slice's last switch off at least 20 ps before the        clkgen
                       comparators' CLK reaches the foot's threshold, every corner
shared nodes           VIN, taps and hold nodes within 1.25 mV of settled when      settle (CI row
                       SMP falls, after a full-scale falling step, every corner     frontend_settled)
source                 no threshold moves more than 1.25 mV for a VIN source of     frontend_check at
                       50 to 200 ohm                                                50, 100, 200 ohm
agreement              shared VIN against the slice benches within 3.125 mV at      frontend_check,
                       every tap, every corner                                      trim (nominal)
aperture               spread tap 1 to 31 at most 20 ps at ss_hot and ss_cold       aperture
=====================  ===========================================================  =================

Benches
-------

switchres (benches/switchres.sp, ``make switchres``) holds the slice's NMOS and PMOS switch as
drawn, with the bulks on VSS and VDD and the gates at the corner's supply. It sets the input to
0.65, 0.75, 0.85, 0.95 and 1.05 V with 1 mV across the switch and prints the on-resistance of
the pair (r650_kohm to r1050_kohm and worst_kohm), and of each device alone at the ends.

settle (benches/settle.sp, in CI) runs the whole front end with mid-scale trim and every output
loaded by its pf_srlatch. VIN starts at tap 1 (0.6625 V), steps to full scale (1.05 V) after the
first sample, is converted twice there, and falls back to 0.6625 V at the CLK pin's falling
edge before the fourth conversion. The comparators are still evaluating at that point, so the
hold nodes meet the whole step when tracking starts. The bench prints how far VIN, taps 1, 16
and 31 and the hold nodes of slices 1, 16 and 31 (HP and HN) are from settled where SMP crosses
half the supply on its fourth fall, and worst_mv over all of them. It prints the same
figures read where SMP starts to fall (90% of the supply, the names ending in _early_mv), which
tells a distance left by tracking from one made by the switches' own charge during the edge.

The settled value of a node is taken at the first sampling edge. The operating point is solved
with CLK low, which is a track phase held since the start, and VIN sits at the level it steps
back to, so at the first edge every node has settled with the same sampling edge after it. The
difference between the two edges is then only what the step and the two full-scale conversions
left behind.

frontend_check (benches/frontend_check.sp, ``make frontend-check``) ramps VIN by 1 mV a
conversion through the whole range and takes each slice's threshold from the first conversion
that sets its latch. The source resistance is the parameter rsource (100 ohm unless set), and
``make frontend-source`` runs the bench at tt with 50 and 200 ohm. The bench prints
source_ohms beside the 31 offsets.

The slice benches' thresholds are the untrimmed thresholds at code 1000 that the trim bench
prints (sliceK_before_mv), run with nominal devices (``signoff sim signoff/pemroflash.toml trim
--samples 0``, ``make slice-thresholds``). Each slice has its own input source there, 31 x 100 ohm
with a 31st of the VIN wire, on the same ladder and clock generator. measure/frontend.py reads
both logs and prints the difference at every tap (front end minus slice bench) and the worst,
and for the source runs the spread of each threshold over the three sources
(``make frontend-compare``). tests/test_frontend.py holds its tests.

Results
-------

All figures are from the schematic.
Each run is one ``signoff sim`` of the named bench at the named corner, every slice at code 1000
and nominal devices. The frontend_check runs took 76 to 83 minutes each, four side by side on
the shared 8-core machine.

Input switch
~~~~~~~~~~~~

``make switchres`` (``signoff sim benches/sweeps.toml switchres``), on-resistance of the NMOS and
PMOS together:

========  ========  ========  ========  ========  ========  ===========  ==========
Corner    0.65 V    0.75 V    0.85 V    0.95 V    1.05 V    PMOS alone   Budget
                                                            at 0.65 V
========  ========  ========  ========  ========  ========  ===========  ==========
tt        2.90 k    2.90 k    2.01 k    1.51 k    1.23 k    5.82 k
ss_hot    6.15 k    3.58 k    2.41 k    1.82 k    1.49 k    6.68 k
ss_cold   11.6 k    4.27 k    2.44 k    1.71 k    1.34 k    11.7 k       2 kohm
ff_hot    0.74 k    1.02 k    1.27 k    1.24 k    1.06 k    3.46 k
========  ========  ========  ========  ========  ========  ===========  ==========

The budget is missed at ss_cold below about 0.9 V: the NMOS is off over the whole range there
(1.85 Mohm at 0.65 V), and the 2 um PMOS has about 0.1 V of overdrive at 0.65 V. The earlier
switch probe (doc/notes_cmp.rst) read 12.4 kohm with 10 mV across the switch, where this bench
holds 1 mV.

Sampling edge
~~~~~~~~~~~~~

``make clkgen``, times from the CLK pin's 50% point. A switch is off once its gate is past the
model's own threshold (read at its bias in the transient) from the lower terminal for the NMOS
and the higher for the PMOS. The foot turns on where CLK passes the foot's threshold.

=================================  ========  ========  ========  ========
Figure                             tt        ss_hot    ss_cold   ff_hot
=================================  ========  ========  ========  ========
last switch off, slice 1           536 ps    827 ps    710 ps    471 ps
last switch off, slice 31          549 ps    848 ps    731 ps    481 ps
foot on, slices 1 and 31           680 ps    1070 ps   962 ps    568 ps
gap, slice 1 (margin_1_ps)         144 ps    243 ps    252 ps    97 ps
gap, slice 31 (margin_31_ps)       130 ps    221 ps    230 ps    87 ps
switches conducting, slice 1/31    4 / 2     2 / 2     2 / 2     4 / 2
=================================  ========  ========  ========  ========

The gap is at least 87 ps at every corner against 20 ps, so the sampling edge is met. These
figures equal those in doc/notes_clkgen.rst, since neither the bench nor pf_clkgen has changed.

Settling after a full-scale step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pemroflash.toml settle``, distance from settled where SMP falls, in mV
(HP on VIN's side, HN on the tap's):

=======  ====  =====  ======  ======  ======================  ======================  ========
Corner   VIN   tap 1  tap 16  tap 31  HP, slices 1 / 16 / 31  HN, slices 1 / 16 / 31  worst_mv
=======  ====  =====  ======  ======  ======================  ======================  ========
tt       1.22  0.11   1.13    0.15    3.62 / 3.95 / 3.98      0.13 / 1.51 / 0.30      3.98
ss_hot   2.56  0.22   2.18    0.28    14.5 / 15.2 / 15.4      0.30 / 2.96 / 0.55      15.4
ss_cold  2.52  0.15   1.63    0.20    21.3 / 22.3 / 22.6      -0.65 / 2.27 / 0.36     22.6
ff_hot   0.34  0.13   1.07    0.16    0.59 / 0.67 / 0.67      0.20 / 1.34 / 0.34      1.34
=======  ====  =====  ======  ======  ======================  ======================  ========

The row frontend_settled (1.25 mV) is missed at every corner, and the tracking budget with it
(doc/failures/frontend_settling.rst). Every HP node samples VIN at 0.6625 V after the step, where
the switch is weakest. Tap 16, farthest from the references, and its slice's HN node are over
1.25 mV at the slow corners, and HN alone at ff_hot (1.34 mV). The early readings differ from
these by at most 0.1 mV on every hold node.

Thresholds with a shared VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/sweeps.toml frontend_check`` (1 mV a conversion, so each threshold is known
to about 0.5 mV), threshold from ideal:

========  ===================  ======  ======  ======
Corner    all 31 taps          tap 1   tap 16  tap 31
========  ===================  ======  ======  ======
tt        0 to +4.0 mV         +3.0    +3.5    0
ss_hot    -2.0 to +4.0 mV      +1.0    +3.5    -2.0
ss_cold   -4.0 to +3.0 mV      +1.0    +2.5    -4.0
ff_hot    +3.5 to +6.5 mV      +6.0    +5.5    +4.0
========  ===================  ======  ======  ======

Aperture
~~~~~~~~

``make aperture`` (ramps of 118 mV/ns at taps 1, 16 and 31, mean of the rising and falling ramp),
sampling instant before the slices' CLK edge:

========  ========  ========  ========  ==========  ========
Corner    tap 1     tap 16    tap 31    spread      Budget
========  ========  ========  ========  ==========  ========
ss_hot    729 ps    597 ps    547 ps    192 ps      20 ps
ss_cold   798 ps    584 ps    528 ps    273 ps      20 ps
========  ========  ========  ========  ==========  ========

Both slow corners miss the budget by about ten times, and by the same figures as before, since
neither the slice nor the clock generator has changed. Tap 1 samples last because its switch is
the weakest, so the spread follows the on-resistance at 0.65 V.

Against the slice benches
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 measure/frontend.py agreement`` on each corner's frontend_check log and the trim
bench's log at the same corner (``signoff sim signoff/pemroflash.toml trim --samples 0``, nominal
devices, untrimmed thresholds bisected to 0.125 mV), front end minus slice bench:

========  ====================  ======  ======  ======  ===================  ========
Corner    all 31 taps           tap 1   tap 16  tap 31  worst                Budget
========  ====================  ======  ======  ======  ===================  ========
tt        -0.31 to +2.31 mV     -0.06   +2.09   -0.19   +2.31 (tap 18)       3.125 mV
ss_hot    -1.41 to +3.19 mV     -1.41   +3.06   -0.59   +3.19 (tap 13, 23)   3.125 mV
ss_cold   -1.94 to +2.56 mV     -1.19   +2.56   -1.94   +2.56 (tap 16)       3.125 mV
ff_hot    -1.03 to +1.22 mV     -0.47   +0.78   -1.03   +1.22 (tap 15)       3.125 mV
========  ====================  ======  ======  ======  ===================  ========

The difference bows along the ladder and is largest in the middle taps, which are also the
slowest to settle in the settle bench (tap 16 is 1.1 to 2.2 mV from settled). Its cause has not
been isolated by a separate run. At ss_hot it reaches 3.19 mV, over the budget by less than
frontend_check's own resolution (about 0.5 mV), and it is counted as a miss
(doc/failures/frontend_agreement.rst).

Source resistance
~~~~~~~~~~~~~~~~~

The front end with VIN through 50, 100 and 200 ohm was run at tt on the schematic at 90f9469
(``make frontend-check-tt frontend-source``, on a clone, beside a whole CI run). ``python3
measure/frontend.py source`` on the three logs gives each tap's spread over the three sources:

==========================  ==========================
Spread over 50 to 200 ohm   Taps
==========================  ==========================
2.0 mV                      2, 7
1.0 mV                      1, 3 to 6, 8 to 12, 14, 16, 17, 19 to 23, 25 to 27, 29, 30
0 mV                        13, 15, 18, 24, 28, 31
==========================  ==========================

The worst, 2.0 mV at tap 2, misses the 1.25 mV (0.1 LSB) budget, and the script exits 1 with
met = 0. The bench steps VIN by 1 mV a conversion, so each spread is a count of one or two steps,
and a spread of 2.0 mV can come from a true spread of just over 1 mV. A finer bench step would
tell the two apart; it has not been run. Before the inputs were sampled, the same change of source
moved every threshold by 70 to 124 mV.

Switch fix attempts
-------------------

Two attempts to bring the switch to 2 kohm at ss_cold were run on copies of the tree (cells/ here
is unchanged), each with a DC threshold search at taps 1, 16 and 31 at tt and the switch bench at
ss_cold. Both used a 12 um PMOS, which is 1.94 kohm at 0.65 V at ss_cold. Half-size PMOS dummies
on the hold nodes left the thresholds at -2.1, -9.8 and -18.6 mV, and a second pair of dummies on
the input side at +0.9, -1.7 and -6.0 mV, against +0.6, +1.2 and +1.6 mV for the drawn slice.
Neither is taken into the design. doc/failures/frontend_settling.rst has the details and a screen
of a PMOS in its own well.

Open
----

- The switch misses 2 kohm at ss_cold below about 0.9 V (11.6 kohm at 0.65 V).
- frontend_settled misses at every corner (worst 39.7 mV at ss_cold on the extracted slices, 22.6 mV on the schematic).
- The aperture spread is 192 and 273 ps at ss_hot and ss_cold against 20 ps.
- The front end against the slice benches misses at ss_hot by 0.06 mV (3.19 against 3.125 mV).
- The thresholds spread by up to 2.0 mV over 50 to 200 ohm of source against 1.25 mV.
