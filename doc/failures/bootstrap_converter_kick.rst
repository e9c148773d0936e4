Bootstrapped front end reads every code high in the whole converter
===================================================================

The bootstrapped input switch (pf_boot, one on each input of each slice) was sized on the
schematic and drawn with the slice at a 15 um pitch (199 x 15 um, DRC and LVS clean in all four
ballast groups). On the slice benches its extraction met the decision, offset and trim-reach
budgets and spread the sampling instant by 18.6 and 22.3 ps at ss_hot and ss_cold. In the whole
converter, a 16-conversion ramp from 0.6375 to 1.0625 V read every code high, by 4 LSB at tt,
6 LSB at ss_hot and ss_cold and 2 LSB at ff_hot. The CMOS switches of the present slice read 1,
1 and 2 LSB on the same ramp at tt, ss_hot and ss_cold, so the converter keeps them.

Two earlier misses on the way were fixed. The drawn slice loads SMP and SMPB with about 31 fF
each, about 1 pF a spine over the column against the 0.28 pF that pf_clkgen drove, so the
sampling drivers were made three times wider. The bootstrap nodes carry 6 to 10 fF of drawn
wiring each, which cut the lift to 0.64 of VDD with a 75 fF capacitor, so the capacitor went to
115 fF.

Cause
-----

A cut-down copy of the ramp at tt printed the taps and the hold nodes when SMP falls. VIN was
7 mV below its source, but taps 2, 8, 16, 24 and 30 were 10, 31, 42, 31 and 10 mV below their
ideal levels, in the parabola of a ladder loaded at every tap at once, and each slice's tap-side
hold node kept that dip. During tracking and at the end of hold the same taps were within 6 mV.
At the sampling edge each slice kicks both of its inputs as the switch's gate falls and the
bootstrap capacitor is dragged down with it before its bottom plate is released. On VIN's side
one slice's kick meets a 31st of the 100 ohm source, but on the tap's side all 31 kicks land on
the ladder together, about 6 kohm behind the middle tap. The slice benches hold three slices on
the ladder, so they do not show it.

Fix
---

Open. The kick into each input at the sampling edge must shrink (release the bootstrap's bottom
plate before the gate falls, or hold the charge locally), or the ladder must be stiffer at the
sampling edge; the converter keeps the CMOS switches until a whole-converter ramp with the new
switch reads within 1 LSB at every corner. The figures are on the pending list (row frontend).
