Sampling switches that moved the thresholds
===========================================

The first cut of the sampled slice had an 8 um PMOS switch (4 fingers) and a 1 um NMOS switch on
each input, sized for the on-resistance at the low end of the range. A DC threshold search on
taps 1, 16 and 31 (a copy of the aperture deck with the ramp off, mid-scale trim, tt, schematic)
put the thresholds 2.3, 16.6 and 37.3 mV below the taps, and cmpdec read three wrong decisions in
ten at tap 31.

Cause
-----

When SMPB rises, the PMOS releases its channel charge and couples the gate's step through its
overlap to both sides. The tap side is a 45 fF decoupled node on a 50 ohm ladder and hardly
moves. VIN's side is one 31st of a shared node behind 100 ohm, so each slice sees about
3.1 kohm and 2 fF there. At tap 31 that node rose by about 130 mV while the switch was still
turning off, and the hold node followed it, so HP ended about 30 mV above HN with VIN equal to
the tap. The charge grows with VSG, so the error grew along the ladder.

Attempts
--------

All at tt with the same DC search, offsets at taps 1, 16 and 31:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Switches on each input
     - Threshold offsets (mV)
   * - PMOS 8 um, NMOS 1 um, gates on the spines
     - -2.3, -16.6, -37.3
   * - PMOS 8 um, NMOS 1 um, each slice driving its own gates (about 80 ps edges)
     - +2.0, -8.3, -25.2
   * - PMOS 4 um, NMOS 1 um
     - +1.4, -4.6, -14.0
   * - PMOS 2 um, NMOS 1 um
     - +3.0, +1.3, -2.0
   * - PMOS 1 um, NMOS 1 um
     - +3.7, +3.6, +2.7
   * - PMOS 2 um, NMOS 3 um
     - +2.2, +1.7, +0.3
   * - PMOS 2 um, NMOS 3 um, SMP and SMPB switching together
     - +3.4, +3.6, +3.6

Fix
---

The switches are 2 um of PMOS and 3 um of NMOS, and pf_clkgen splits SMP and SMPB with a pass
gate so that both edges arrive together. The thresholds now sit 3.4 to 3.6 mV above the taps at
tt, a flat offset that the trim takes up.

The smaller PMOS misses the on-resistance budget at ss_cold (12.4 kohm at 0.65 V against
2 kohm), where the NMOS is off over the whole range. At tt the pair is at most 3.2 kohm over 0.65
to 1.05 V. The tracking and aperture budgets at the slow corners are therefore still open.
