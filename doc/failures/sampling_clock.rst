Sampling clocks: edges, tracking and timing
===========================================

The sampling spine went through several versions of pf_clkgen, each run through the clkgen bench
(all 31 slices, the spines as RC segments, schematic).

Slow SMPB edge
--------------

The first chain fed one NOR (CLK pin and CLKC) through a pass-gate splitter into both drivers.
SMPB's edge took 154 to 300 ps (10 to 90%), so the switches at tap 1 and tap 31 turned off 43 to
128 ps apart, and at ff_hot the last switch was off only 24 ps before the feet turned on. SMPB's
pull-up now has its own chain into a 72 um device, with edges of 29 to 51 ps.

Late tracking
-------------

With faster drivers on shared gates, tracking started 296 ps (tt) to 510 ps (ss_cold) after the
feet were off, because the devices on the tracking edge were weak in every stage. The tracking
edge now has its own gates. TRK, the NOR of the clock and CLKC, drives SMPB's pull-down directly,
and tracking starts 59 to 246 ps after the feet are off.

Loaded clock pin
----------------

Putting the NOR and a strong input inverter on the CLK pin (about 37 um of gate) made CLKC 33 to
61 ps later at ss_cold, since the kit's buf_4 slows by about 2 ps a um of gate there. The pin now
sees one small inverter.

Drivers fighting
----------------

In several versions SMP's pull-up was still on when its pull-down turned on, or SMPB's pull-up
when TRK rose, and one version drew 2 mW at ff_hot. TRKB is now lifted by SA one stage after the
clock, and the release devices are sized so that the sampling pair is off at least 40 ps before
the tracking pair turns on.

Sampling instant before the clock edge
--------------------------------------

The first whole-converter sine with sampled inputs (tt) could not be fitted: the best sampling
delay lay on the 0 ns edge of the 0 to 0.6 ns window, and the record fitted best at about
-0.1 ns, with a worst code error of 1 LSB there. Each hold node follows VIN through its share of
the 100 ohm source and its switch, about 0.3 ns behind, while the switches opened only about
0.15 ns after the CLK pin. Every clock of pf_clkgen now starts from the pin through four more
inverters (385 ps at tt), and the sine fits at 0.22 ns.
