Crossings of the ranges
=======================

The four sign-off corners take each process end with the supply and temperature that hurt it
most. The crossings take the other ends as well, so that a block that is marginal for a reason
other than speed shows up: slow devices at the high supply and cold, fast devices at the low
supply and hot, typical devices at both crossed ends, and each process end on the passives of
the other end. ``make -k -j2 crossings`` runs each block's shortest bench at the six conditions
of benches/crossings.toml, every run in its own folder under build/crossings. The references stay
at 0.65 and 1.05 V, as at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14 36

   * - Condition
     - Devices
     - Supply
     - Temp.
     - Passives
     - Reason
   * - ss_high_cold
     - ss
     - 1.32 V
     - -20 C
     - wcs
     - slow devices with the widest swing, cold thresholds
   * - ff_low_hot
     - ff
     - 1.08 V
     - 110 C
     - bcs
     - fast devices at the least headroom, hot leakage
   * - tt_low_cold
     - tt
     - 1.08 V
     - -20 C
     - typical
     - least headroom with cold thresholds
   * - tt_high_hot
     - tt
     - 1.32 V
     - 110 C
     - typical
     - most supply, hot
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 110 C
     - bcs
     - slow devices on low-resistance, low-capacitance passives
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 110 C
     - wcs
     - fast devices on high-resistance, high-capacitance passives

Results on the extracted slices
-------------------------------

The same ``make -k -j4 crossings`` was run again at commit 3fba8cf plus the sweeps' layout keys,
so cmpdec, trimrange and ramp16 hold the four drawn slices' extraction, and bubble, encdelay and
ramp16 the SR latch without direct-reset devices. Every block holds its row at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench (limit)
     - ss_high_cold
     - ff_low_hot
     - tt_low_cold
     - tt_high_hot
     - ss_bcs_hot
     - ff_wcs_hot
   * - cmpdec, decision (1.2 ns)
     - 0.811 ns
     - 0.798 ns
     - 0.849 ns
     - 0.713 ns
     - 1.106 ns
     - 0.599 ns
   * - cmpdec, wrong decisions (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trimrange, reach (20 mV)
     - 25.3 mV
     - 32.1 mV
     - 27.4 mV
     - 35.8 mV
     - 27.5 mV
     - 38.3 mV
   * - bubble, correct cases (60), Z moves after EVAL (0)
     - 60, 0
     - 60, 0
     - 60, 0
     - 60, 0
     - 60, 0
     - 60, 0
   * - encdelay, delay (1.2 ns)
     - 0.672 ns
     - 0.693 ns
     - 0.861 ns
     - 0.580 ns
     - 1.046 ns
     - 0.500 ns
   * - encdelay, union and wrong codes (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ramp16, worst error (1 LSB)
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
   * - ramp16, codes present (16 conversions)
     - 17
     - 17
     - 17
     - 17
     - 17
     - 17

The slowest decision is at ss_bcs_hot (1.106 ns), against 1.136 ns at ss_hot in the sign-off run,
and the smallest reach at ss_high_cold (25.3 mV) against 24.7 mV at ss_cold. The encoder delay
stretch row (0.8 ns) is missed at ss_bcs_hot and tt_low_cold, as before.

Results on the schematic
------------------------

These figures are from the schematic, from one ``make -k -j2 crossings`` run made before the
slice was drawn: the comparator was then one cell, pf_cmp, with 3 fF of wire load on each
first-stage node, and every other cell and bench was as in the sign-off of that time. The drawn
slices carry more load on those nodes (doc/notes_layout.rst). The limits are the sign-off rows', applied here although no row names
these conditions.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench (limit)
     - ss_high_cold
     - ff_low_hot
     - tt_low_cold
     - tt_high_hot
     - ss_bcs_hot
     - ff_wcs_hot
   * - cmpdec, decision (1.2 ns)
     - 0.652 ns
     - 0.543 ns
     - 0.623 ns
     - 0.515 ns
     - 0.795 ns
     - 0.443 ns
   * - trimrange, reach (20 mV)
     - 23.2 mV
     - 32.7 mV
     - 25.8 mV
     - 33.9 mV
     - 27.6 mV
     - 35.8 mV
   * - bubble, correct cases (60)
     - 60
     - 60
     - 60
     - 60
     - 60
     - 60
   * - bubble, Z moves after EVAL (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - encdelay, delay (1.2 ns)
     - 0.636 ns
     - 0.675 ns
     - 0.865 ns
     - 0.571 ns
     - 1.054 ns
     - 0.478 ns
   * - encdelay, union and wrong codes (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ramp16, worst error (1 LSB)
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
   * - ramp16, codes present (16 conversions)
     - 17
     - 17
     - 17
     - 17
     - 17
     - 17

Every block holds its row at every crossing. The slowest decision (0.795 ns) and the slowest
encoder (1.054 ns) are both at ss_bcs_hot, against 0.810 and 1.054 ns at ss_hot in the sign-off
run, so the low-resistance passives change little at the slow corner. The smallest trim reach is
at ss_high_cold (23.2 mV, at tap 1), 0.7 mV above ss_cold's 22.5 mV. The encoder delay stretch row (0.8 ns) is met at every crossing but
ss_bcs_hot (1.054 ns) and tt_low_cold (0.865 ns).

The short ramp has two codes a conversion, so no sampling delay fits it better than another and
its post takes the worst error over the whole 0 to 0.6 ns window (``convert.py --window-worst``).
The first run of ss_high_cold used the delay fit of the full ramp, which stopped on the window's
edge with no figure. Its record read 1 LSB at every delay in the window, and the run was made again
with the window's worst.
