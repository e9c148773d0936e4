Run times
=========

The whole converter holds about 2500 PSP devices, and ngspice spends nearly all of its time
evaluating them. A 4 ns cycle takes about 120 accepted time points, and each costs about 70 ms
of one core, so a conversion costs 10 to 13 s. All times below are wall-clock times of one
ngspice process (one thread) on the 8-core build machine, with seven to ten other simulations
running beside it, as in CI. All runs are of the schematic.

Whole converter
---------------

The sine was the first whole-converter run, and its time set the benches' minutes (45 for the
128-conversion decks).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - Corner
     - Time
     - Note
   * - sine, 131 cycles
     - tt
     - 28.1 min
     - first run, as the design first stood
   * - sine, 131 cycles
     - tt
     - 27.9 min
     - after the kick fix
   * - ramp, 131 cycles
     - tt, ss_hot, ss_cold, ff_hot
     - 24.5, 22.1, 23.9, 24.5 min
     - after the kick fix
   * - power, 35 cycles
     - tt
     - 6.9 min
     - first run; about 10 min after the kick fix

Two settings in benches/gen_converter_benches.py halve the time. A five-conversion probe of the
power deck at tt took 210 s with Sparse at reltol 1e-4, 101 s at reltol 1e-3 and 87 s with KLU
at reltol 1e-3, while the power it printed moved by less than 0.5%. The decks also end their
``.control`` block with ``quit``, since ngspice otherwise runs the transient a second time
(doc/failures/converter_deck_ran_twice.rst).

Block benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - Corner
     - Time
     - Note
   * - bubble
     - each corner
     - 5 to 6.5 min
     - 60 conversions with the real pf_evaltime
   * - trim, one mismatch sample
     - tt
     - about 10 min
     - 51 search rounds, every slice out of reach before the kick fix
   * - trimrange
     - ss_cold
     - 1.3 min
     -
   * - cmpdec
     - ss_hot
     - 14 s
     -
   * - aperture
     - ss_hot
     - 40 s
     - a make target, not in CI
   * - clkgen
     - tt
     - 68 s
     - a make target, not in CI
   * - frontend_check, 440 cycles
     - tt
     - 26 min
     - a make target, not in CI, run alone

The whole ``signoff run`` of CI, with its planted fault, took 47.7 minutes on 8 cores and 237
minutes of CPU, against the 30 minutes aimed for. The sine started about 20 minutes into the run
and took about 25 more, the longest single simulation.

A trim sample is over the 7 minutes planned for it, because a slice whose threshold lies outside
the search window is followed outward before the bisection. Not measured: encdelay and ramp500.
