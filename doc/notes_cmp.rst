Comparator slice (pf_cmp)
=========================

Each of the 31 taps has one pf_cmp: an NMOS-input double-tail dynamic comparator with its own
offset trim. While CLK is low the reset PMOS devices pull both first-stage nodes (DIP, DIN) to
VDD and the hold-down NMOS devices keep both outputs low. When CLK rises, the triode foot
discharges the nodes through the input pair at a rate set by INP against INN, the latch tail
turns on through CLKB, and the outputs split as soon as the faster node releases its hold-down
device. OUTP goes high when INP is above INN. Both outputs return to zero when CLK falls, which
the SR latch and the completion logic rely on.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - INP, INN
     - VIN and the ladder tap
   * - CLK, CLKB
     - evaluate while CLK is high
   * - OUTP, OUTN
     - return-to-zero outputs
   * - TR3 to TR0
     - static trim code, offset binary, 1000 at mid-scale
   * - ballast
     - parameter, um2 of MIM on each first-stage node, set by tap group

Sizes
-----

The input pair (32 um, L = 0.26 um, 8 fingers) sits at gm/ID 21.5 S/A at tap 1 at ss_cold,
where the cmpdec run shows 0.21 V on the tail, so the pair stays out of weak inversion with a
little margin to the 22 S/A bound. The length keeps the overlap charge that kicks the tap small.
The foot is a 1 um device driven fully on, so it works in triode and the first-stage current
changes little from tap 1 to tap 31. The reset devices (2 um) recharge a node in well under the
reset half, and the latch and hold-down devices are near minimum to keep the output load small.

Trim
----

The trim array is mirrored. Each first-stage node carries 1, 2, 4 and 8 MIM units
(1.14 x 1.15 um, about 2.15 fF each); bit b switches its units on DIP and its complement
switches the same weight on DIN, so both nodes always carry 15 units and the steps stay even over
the code. Every unit is its own cap_cmim instance, but the units of one bit share their bottom
plate and one NMOS switch with one finger a unit (bit 3 has 8 fingers of 0.3 um). Bit 0 uses two
fingers of 0.15 um: an off unit still loads its node through the drain junction of its switch,
and a lone 0.3 um finger has twice the drain area a unit of the shared switches. With one
0.3 um finger the steps that switch bit 0 alone were about 10% smaller than the others (trimrange
at tt, taps 1, 16 and 31: 4.14 to 4.52 mV against 4.56 to 4.94 mV).

The step follows ID/gm, so a fixed ballast on both nodes sets it. The ballast is graded by tap
group in netlist/gen_levels.py (3, 4, 5 and 5 um2 for taps 1 to 8, 9 to 16, 17 to 24 and 25 to
31), which the slice benches read from netlist/pf_ballast.spice. With the triode foot the step
rises only a little along the ladder. We centred the tt step at about 4.5 mV because the
smallest step, at ss_cold, must still give 22 mV in seven steps.

Reference isolation
-------------------

INN reaches its gate through 3.1 kohm of rppd (w = 0.5 um, l = 5.7 um), which is 31 times VIN's
100 ohm source, the share of it that one slice sees. All 31 first stages kick their inputs at
once, and with the tap wired straight to the gate VIN moved far more than the taps, so the
whole converter read up to 11 LSB low. With the resistor both inputs take the kick alike. The
slice benches drive INP through the same 3.1 kohm and a 31st of the VIN wire, as the trim bench
does. doc/failures/kickback.rst has the runs.

Results
-------

All figures are from the schematic (with 3 fF of estimated wire on each first-stage node),
each run as ``signoff sim CONFIG BENCH --corner CORNER`` on a development configuration that
holds the project's cells and the benches named below, after the reference isolation was added.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - trim reach, smaller direction, taps 1, 16, 31 (trimrange range_mv)
     - 39.7 mV
     - 41.9 mV
     - 30.8 mV
     - 43.7 mV
   * - trim step, taps 1, 16, 31 (trimrange tapK_stepN_mv)
     - 5.27 to 7.23 mV
     - 5.59 to 6.86 mV
     - 4.09 to 5.55 mV
     - 5.55 to 8.12 mV
   * - decision at 6.25 mV, worst of taps 1 and 31 (cmpdec decision_ns)
     -
     - 0.61 ns
     - 0.55 ns
     -
   * - energy a decision, tap 1 and tap 31 (cmpdec energy_tap1_fj, energy_tap31_fj)
     -
     - 215, 280 fJ
     - 200, 269 fJ
     -
   * - aperture delay, taps 1, 16, 31 (aperture aperture_tapK_ps)
     -
     - 128, 103, 86 ps
     -
     -
   * - aperture spread (aperture aperture_spread_ps)
     -
     - 42.5 ps
     -
     -

The steps are now above the 5 mV aimed for, because the ballast was graded before the reference
isolation was added, and the ballast has not been graded again. The figures below this point were
taken before the isolation was added (cmpdec and trimrange with INP on 100 ohm).

The trim steps at tt were also run on taps 8, 17 and 24 with a copy of the trimrange deck
(4.38 to 4.84 mV), since taps 8 and 24 carry the largest step of their groups. The reach is
smallest at ss_cold (24.5 mV up at tap 1). At code 1000 the threshold sits 4.2, 0.1 and 5.1 mV
above taps 1, 16 and 31 at tt (trimrange tapK_offset1000_mv), and the trim takes this up.

Two figures miss their design targets. The energy a decision is 263 to 350 fJ at tt against
200 fJ. A cmpdec run at ss_hot with the latch tail held off still drew 180 and 253 fJ, so most
of it is the first stage. The part that grows with the tap voltage is most likely the charge on
the tail node and the input pair's channel, which swing further at tap 31.

The regeneration time constant is about 130 ps at ss_hot against 50 ps. It was taken from a
copy of the cmpdec deck that first bisects each slice's threshold and then holds the input 0.5 to
8 mV to either side of it. The decision time grows by 81 to 96 ps for each halving of the
overdrive, the same on both sides, which is a time constant of 117 to 139 ps. The latch devices
are small against the SR latch input and the wire on each output. Wider latches were tried in the
same deck and in cmpdec:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Latch (tail and PMOS, NMOS)
     - ps a halving, ss_hot
     - decision ss_hot
     - decision tt
     - energy tt, tap 1 and 31
   * - 1 um, 0.5 um (this netlist)
     - 81 to 96
     - 0.68 ns
     - 0.50 ns
     - 263, 350 fJ
   * - 2 um, 1 um
     - 53 to 59
     - 0.47 ns
     - 0.34 ns
     - 285, 371 fJ
   * - 4 um, 2 um
     - 42 to 43
     - 0.36 ns
     - 0.24 ns
     - 309, 395 fJ

Even the widest latch stays above 50 ps (about 62 ps), and the energy is already over its
target, so the latch is unchanged. Halving the hold-down devices made no difference. The energy
bears on the power row and the time constant on how often a decision is late.

Open
----

The slice is not drawn yet, so every figure above is schematic. The regeneration time constant
has no bench of its own in the project configuration.
