Comparator slice (pf_cmp)
=========================

Each of the 31 taps has one pf_cmp. It samples both of its inputs and then makes one decision
with an NMOS-input double-tail dynamic comparator that carries its own offset trim.

While SMP is high and SMPB low, a CMOS switch on each input lets the hold capacitors (HP, HN)
track VIN and the ladder tap. SMP falls just before CLK rises, so the slice evaluates what it
held. The pair's kick then lands on the two hold nodes alike, which is common mode at the
slice's threshold, and it never reaches VIN or the tap. While CLK is low the reset devices hold
both first-stage nodes (DIP, DIN) at VDD and the hold-down devices keep both outputs low. When
CLK rises, the triode foot discharges DIP and DIN through the pair at a rate set by HP against HN,
and the latch tail turns on through CLKB. The latch starts once the faster node has fallen far
enough that its hold-down device lets go, and OUTP goes high when INP was above INN. Both outputs
return to zero when CLK falls, which the SR latch and the completion logic rely on. SMP rises
again once the reset has refilled the first stage.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - INP
     - VIN
   * - INN
     - the ladder tap
   * - SMP, SMPB
     - track while SMP is high, from pf_clkgen's sampling spine
   * - CLK, CLKB
     - evaluate while CLK is high, from pf_clkgen's CLKC and CLKCB spine
   * - OUTP, OUTN
     - return-to-zero outputs
   * - TR3 to TR0
     - static trim code, offset binary, 1000 at mid-scale
   * - VDD, VSS
     - supply

Sizes
-----

All lengths are 0.13 um unless given. The cell's comments give the figures from the gm/ID
tables in sizing/ behind each size.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Device
     - Size
     - Reason
   * - input switches
     - NMOS 3 um, PMOS 2 um
     - A larger PMOS moves the three thresholds apart (below). The on-resistance misses its budget.
   * - hold capacitors
     - 5.2 x 5.2 um (40 fF)
     - 3.3 times the pair's 12 fF of gate, kT/C 0.51 mV at 110 C
   * - input pair
     - 8 um, 4 fingers
     - offset, with the gate well under a third of the hold capacitor
   * - foot
     - 3 um, 3 fingers, in triode
     - Tap 1 gets a 60 mV tail at tt, so its trim step still reaches 4.1 mV.
   * - reset PMOS
     - 1 um
     - 0.11 mA at ss_cold refills a 50 fF node in about 0.5 ns of the 2 ns reset
   * - hold-downs
     - 2 um, 2 fingers
     - hold the outputs until DIP and DIN are near their threshold (see Offset)
   * - latch
     - PMOS 2 um and NMOS 1 um at L = 0.26 um, tail 1 um
     - four times the area of the first cut's latch, with a PMOS branch of about the same strength
   * - trim units
     - 1.14 x 1.15 um MIM (2.15 fF), bit 1 1.3 x 1.15 um
     - the smallest legal MIM; bit 1 wider to stay binary on the extraction (Trim)

The schematic carried 3 fF of estimated wire on each first-stage node until the slice was
drawn. The drawn slices carry no wire loads in their schematics, and their extraction puts
16.1 fF on DIP and 16.6 fF on DIN in pf_cmp_t1, of which about 5 fF lies over the units' own
bottom plates (doc/notes_layout.rst). Every bench of the converter simulates the extraction.

Trim
----

The trim array is mirrored. Each first-stage node carries 1, 2, 4 and 8 MIM units. Bit b
switches its units on DIP and its complement switches the same weight on DIN, so the two nodes
always carry the same total. Every unit is its own cap_cmim instance. The units of one bit share
their bottom plate and one NMOS switch to VSS, with one finger a unit (bit 0 has two fingers of
0.15 um, so every bit has the same drain area a unit). The plates of bits 1 to 3 also carry one
unit to VSS for every two units on the node. A unit that is switched off then still loads its
node through its plate, where a bare plate left only its junction, so one code step moves less
capacitance between the nodes and the step comes down to 3.5 to 5 mV with a few um2 of ballast.
On the first cut, which had no units to VSS, a 4.5 mV step at tt took about 20 and 31 um2 of
ballast at taps 1 and 31 (about 60 fF a node), and cmpdec at tt then drew 245 and 284 fJ a
decision.

The drawn plates carry wiring of their own, 2.9 fF on bit 0's one unit up to 11.2 fF on bit 3's
eight (pf_cmp_t1, extracted). That wiring grounds a plate just as units to VSS do, and a small bit
carries far more of it a unit. So bit 0 has no unit to VSS and bit 1 has 1.3 um units, which
keeps the extracted steps binary. The schematic has no plate wiring, so on the schematic alone
bits 0 and 1 step by more than their share. One unit to VSS for each unit on the node, as the
slice had before it was drawn, slowed the extracted decision at tap 1 at ss_cold from 1.17 to
1.34 ns (doc/failures/layout_trim_step.rst).

The step follows ID/gm, which rises along the ladder and with temperature, and the smallest step
is at tap 1 at ss_cold. The up direction (1000 to 1111, seven steps) is the shorter reach. Two
limits meet at each ballast group: its first tap must still reach 20 mV at ss_cold, and its last
tap should step by no more than 5 mV at tt. Tap 1 also decides slowest at ss_cold, so the lowest
group has no ballast and ends at tap 6 (netlist/gen_levels.py). Each group is its own drawn cell,
pf_cmp_t1, pf_cmp_t7, pf_cmp_t17 and pf_cmp_t25, named after its first tap: the shared core
cells/pf_cmp_core.spice with the group's two ballast MIMs. The benches instantiate the cell of
each tap's group.

=========  ===============
Taps       Ballast (um2)
=========  ===============
1 to 6     none
7 to 16    5.76
17 to 24   7.84
25 to 31   9
=========  ===============

On the extraction (``signoff sim signoff/pemroflash.toml trimrange`` at each corner) the reach,
the smaller direction over taps 1, 16 and 31, is 31.3, 30.4, 24.7 and 33.7 mV at tt, ss_hot,
ss_cold and ff_hot. The steps at tt are 3.62 to 5.12 mV at tap 1, 4.09 to 5.22 mV at tap 16 and
4.09 to 5.31 mV at tap 31, the largest at codes 0010, 1000 and 1110, where bits 1 and 3 switch.

At code 1000, DIP carries one unit on and one off more than DIN, which put the threshold half a
step above the tap. DIN carries one more off unit (a unit, its unit to VSS and a held-off
switch), so code 1000 sits near the centre and the reach is about seven and a half steps each
way. On the extraction the threshold at 1000 lies 1.9 to 4.0 mV above taps 1, 16 and 31 at tt and
0.7 to 1.4 mV above at ss_cold, which the trim takes up.

Offset
------

The slice's offset is set by the pair and by the latch with its hold-downs. The first cut had
0.5 um hold-downs and a 1 um PMOS and 0.5 um NMOS latch at L = 0.13 um. It read an offset sigma
of 12.9, 13.5 and 15.8 mV at taps 1, 16 and 31 (offset probe, 30 samples). Runs with the
mismatch left on only one group of devices (mm_ok = 0 on the others, 20 samples, with the
present trim array and foot) put 10 to 16 mV of that on the latch and hold-downs. The hold-downs
let the latch go while DIP and DIN had fallen only a little, so the first stage had little gain
by then. Wider hold-downs keep the outputs low until the nodes are close to their threshold. A
wider latch core lets them go earlier again, and in the same runs it made the offset worse, so
the latch devices are long instead, which gives the area without the extra current. The cost
is 0.06 to 0.17 ns of decision and about 30 fJ a decision at tt.

With the present sizes the same runs give the following sigma at taps 1, 16 and 31.

=====================================  =====================
Mismatch on                            Sigma (mV)
=====================================  =====================
pair only                              7.4, 5.6, 6.0
latch and hold-downs only              2.7, 4.2, 4.7
input switches only                    0.4, 0.6, 1.2
every device (30 samples)              9.0, 8.2, 7.7
=====================================  =====================

The three DC thresholds at mid-scale trim must also stay within about 5 mV of each other at tt.
With a PMOS switch of 8 um in place of 2 um, the offset probe on the first cut read
-2, -17 and -37 mV from taps 1, 16 and 31. The switch's charge at turn-off lands on VIN's side, a high
impedance at that time scale, far more than on the decoupled tap.

Results
-------

All figures are from the schematic, each from one ``signoff sim`` run of the named bench on a
development configuration that holds pf_ladder, pf_cmp, pf_srlatch, pf_clkgen and the benches.
trimedge is a copy of the trimrange deck on taps 6, 7, 8, 9, 17, 24 and 25. The offset probe is a
copy of the aperture deck's DC threshold search on taps 1, 16 and 31 at code 1000, and the switch
probe holds 10 mV across the input switch at DC.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - trim reach, smaller direction, taps 1, 16, 31 (trimrange range_mv)
     - 29.3 mV
     - 30.0 mV
     - 22.5 mV
     - 32.6 mV
   * - trim reach, smaller direction, taps 6 to 9, 17, 24, 25 (trimedge)
     - 30.6 mV
     -
     - 24.2 mV
     -
   * - trim step, taps 1, 16, 31 (trimrange step_min_mv, step_max_mv)
     - 3.81 to 4.89 mV
     - 3.91 to 4.70 mV
     - 2.88 to 3.95 mV
     - 4.14 to 5.59 mV
   * - trim step, taps 6 to 9, 17, 24, 25 (trimedge)
     - 4.09 to 4.89 mV
     -
     - 3.25 to 3.95 mV
     -
   * - threshold at code 1000 from taps 1, 16, 31 (trimrange tapK_offset1000_mv)
     - 0.6, 1.1, 1.6 mV
     - 0.0, 0.2, 0.2 mV
     - -0.2, -0.2, -0.5 mV
     - 2.9, 1.8, 1.8 mV
   * - decision at 6.25 mV, worst of taps 1 and 31 (cmpdec decision_ns)
     - 0.52 ns
     - 0.81 ns
     - 0.83 ns
     - 0.45 ns
   * - wrong decisions (cmpdec wrong_decisions)
     - 0
     - 0
     - 0
     - 0
   * - energy a decision, taps 1 and 31 (cmpdec energy_tap1_fj, energy_tap31_fj)
     - 187, 201 fJ
     - 150, 170 fJ
     - 152, 164 fJ
     - 229, 246 fJ
   * - DC threshold from taps 1, 16, 31 at code 1000 (offset probe)
     - +0.6, +1.2, +1.6 mV
     -
     -
     -
   * - switch on-resistance at 0.65, 0.8 and 1.05 V (switch probe)
     -
     -
     - 12.4, 3.2, 1.36 kohm
     -
   * - offset sigma, taps 1, 16, 31, 30 samples (offset probe, ``--samples 30``)
     - 9.0, 8.2, 7.7 mV
     -
     -
     -

The mismatch samples are signoff's fixed seeds at tt, with every device of the deck drawn,
ladder and clock generator included. Their mean threshold sat 3.8 to 4.7 mV above the tap,
before the centring unit (Trim) took about half a step off it. The offset sigma and the
trimedge rows were run before the centring unit; every other row after it.
The odd steps, where bit 0 switches alone, are 1 to 9% larger than the even ones at tt (taps 1
to 31). A single 0.3 um finger for bit 0 made them 4 to 6% smaller instead, so it stays at two.

Open
----

- The offset sigma is 7.7 to 9.0 mV against 6.5 mV. The pair alone gives about 6 to 7 mV, so a
  larger or longer pair (with a larger hold capacitor) is needed to meet it.
- The input switch is 12.4 kohm at 0.65 V at ss_cold against 2 kohm. The PMOS alone carries the
  low taps there, and a wider PMOS moves the thresholds apart (Offset).
- The energy at tt is 201 fJ at tap 31, just over its 200 fJ target, and 246 fJ at ff_hot
  (1.32 V).
- The aperture bench at tt puts the sampling instants 485, 444 and 410 ps before the CLK edge
  at taps 1, 16 and 31, a spread of 79 ps against 20 ps, from the switches' on-resistance along
  the ladder. At the slow corners, where the spread is budgeted, it gives 729, 597 and 547 ps
  at ss_hot (spread 192 ps) and 798, 584 and 528 ps at ss_cold (spread 273 ps): tap 1 lags
  most, as its switch is the weakest, so the spread follows the on-resistance at 0.65 V.
- The slice is not drawn yet, so every figure above is schematic.
