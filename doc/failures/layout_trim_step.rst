Drawn slices shrink the trim step
=================================

With the four drawn slices in signoff/pemroflash.toml, trimrange on the first cut's extraction
reached 20.8 mV up and 23.3 mV down at tt, with steps of 2.45 to 4.00 mV, and 16.2 mV up and
17.9 mV down at ss_cold, with steps of 1.98 to 3.25 mV (``signoff sim signoff/pemroflash.toml
trimrange --corner tt`` and ``--corner ss_cold``). The schematic reached 29.3 and 22.5 mV there,
with steps of 3.81 to 4.89 and 2.88 to 3.95 mV. trim_range needs 20 mV, so the row fails at
ss_cold.

Cause
-----

A trim unit moves the threshold by its share of the first-stage node's capacitance. The
schematic carried 3 fF of wiring on DIP and DIN, and the ballast groups (1.69 to 6.25 um2, about
2.5 to 9.4 fF) were set on top of that. The first cut carried 18.6 fF on DIP and 19.4 fF on DIN
(pf_cmp_t1, Magic). About 4.9 fF of that lies between the node's TopMetal1 strip and the units'
own bottom plates, which only enlarges each unit and does not cost step. The other 13.7 fF
dilutes the step. It came from three places: the exit from the capacitor field, which climbed
through the trim channel and the trim row to the core channel; a Metal3 track of 25 um from one
end of the input pair to the other, because the latch sat between the pair's halves; and the
node's strip in the field, where it faces VSS plates, the dummy row and the substrate.

Attempts
--------

Every load below is Magic's wiring capacitance on pf_cmp_t1, summed over all neighbours, and
every reach comes from the extraction (``signoff sim signoff/pemroflash.toml trimrange``). Each
row starts from the one above unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Layout
     - DIP, DIN (fF)
     - of which not on the own plates (fF)
     - reach at ss_cold, up and down (mV)
   * - first cut
     - 18.6, 19.4
     - 13.7, 14.1
     - 16.2, 17.9 (tt 20.8, 23.3)
   * - field flipped and moved under the core row, trim row and channel below the field, input
       pair joined at the axis with the latch NMOS outside it, dummy row 2 um further out
     - 14.9, 15.6
     - 10.0, 10.3
     - 17.6, 20.2, with about 13 mV of offset at mid-scale code
   * - tracks spaced wider, OUTP and OUTN on opposite sides of the hold nodes, exits kept clear of
       the core row's stubs, the foot's CLK stubs 1.6 um from the pair's gate stubs
     - 14.8, 15.7
     - 9.8, 10.4
     - not run: comparator_decision failed first
   * - trim units of 2.0 x 1.15 um in place of 1.14 x 1.15 um
     - 17.4, 18.6
     - 10.5, 11.1
     - not run: comparator_decision failed first
   * - the second row with the first cut's core row (latch between the pair's halves) and the
       exits kept clear of the core row's stubs (the present layout)
     - 16.1, 16.7
     - 11.2, 11.3
     - 16.75, 19.34 (mid-scale code within 1.1 mV of its tap)

The second row moved most. With the core row directly on the field, the exits rise about 12 um
instead of 23 um and cross no trim track, and the pair's drains on each node lie about 14 um
apart instead of 25 um. Moving the dummy row beside the node's strip from 1.64 to 3.64 um took
only 0.75 fF, and a further 2 um took 0.2 fF, so the field's share was not chased further. But
the HN exit rose right along the foot's CLK stub, which sat next to it once the pair was joined
at the axis, and took 0.85 fF from CLK against 0.09 fF on HP. The difference of 0.76 fF on
about 60 fF of hold node turns a 1.2 V CLK edge into about 15 mV, and the slice decided the same
way in every cycle of cmpdec
(4 wrong decisions at ss_hot and at ss_cold, while the decision time itself passed at 1.108 ns).
trimrange found the mid-scale threshold 12.7 to 15.8 mV off its tap.

The third row tried to balance that. HN still took 0.5 fF from CLK against 0.08 fF on HP, and
OUTN 0.8 fF against 0.3 fF on OUTP, because the higher tracks run their stubs longer beside
CLK. At ss_hot the slower polarity at tap 1 took 1.43 ns with 2 wrong decisions, and at ss_cold
one decision at tap 1 never came (``signoff run signoff/pemroflash_slice.toml``, extracted).

Larger trim units would win back the step, since each unit then takes a larger share of the node.
At 2.0 x 1.15 um (on the third row) the slice grew to 6472 um2, and the heavier nodes slowed the
decision to 1.74 ns at tap 31, ss_hot, while at ss_cold one decision at tap 1 never came (same
run). A smaller ballast cannot help tap 1 either, because its group already sits close to the
smallest legal MIM. The second, third and fourth rows were all taken back.

The bottom plates
-----------------

The node's wiring was only half of it. The extraction of the fifth row also put 7.0, 9.8, 11.7
and 14.2 fF of wiring on the bottom plates of bits 0 to 3 (pf_cmp_t1, P side, measured on the
first try of the new units below, which had the same routing). The plates ran along the trim
channel, side by side 0.42 um apart, to switches packed at the axis, and about a third of that
wiring was coupling from one plate to the next. An off unit loads its node through its plate, so
wiring to ground on the plate works as more units to VSS and shrinks the step. It also shrinks
it most for the small bits, whose plates carry the same track for fewer units, so the steps
stopped being binary.

Each trim switch is now placed under its own column, so a plate drops straight to its switch
and no plate runs beside another. That brought the plates down to 2.9, 5.7, 7.2 and 11.2 fF.
The units were then set against the extraction, each row below drawn, extracted and run with
``signoff sim signoff/pemroflash.toml trimrange`` and ``cmpdec`` on the slices' layouts. The
units to VSS are given per bit as a count against the units on the node.

.. list-table::
   :header-rows: 1

   * - Units (bit 0; bit 1; bits 2 and 3), centring, switches, ballast
     - reach at ss_cold (mV)
     - steps at tt (mV)
     - decision at tap 1, ss_cold (ns)
   * - one to VSS for one, bit 0 1.4 um wide; one for two; one for two. Two centring units
       over one to VSS. Switches at the axis, the earlier ballast.
     - not run to the end
     - not run to the end
     - 1.33
   * - as above, switches under their columns
     - 21.5
     - not finished in 12 minutes (at ss_cold the step at code 1000 was 1.7 times the step at
       code 0001)
     - 1.26
   * - none for bit 0; one for two, 1.3 um wide; one for two. Two centring units over one to
       VSS. Switches under their columns, the earlier ballast.
     - 22.8
     - 3.44 to 5.59
     - 1.36
   * - as above, with one centring unit over one to VSS
     - 23.2
     - 3.44 to 5.50
     - 1.18
   * - as above, with no ballast at taps 1 to 6 and more at the other groups, but one to VSS for
       one on bits 2 and 3
     - not run to the end
     - not run to the end
     - 1.34
   * - as the fourth row, with no ballast at taps 1 to 6 and more at the other groups (the
       present slice)
     - 24.7
     - 3.62 to 5.31
     - 1.17

The trial copy of the fourth row drew the layout given in the row, but its schematic still held
one unit to VSS for one on bits 2 and 3, so it would not have passed LVS. Its figures are of the
extracted layout, which is all that the benches simulate. The rows of other trial copies (units
of 1.3 and 1.4 um on every bit, bit 0 without units to VSS at 1.2 um wide, and bits 0 and 1
both without units to VSS, which did not finish within 12 minutes) are left out. Their layouts
too drew only every other unit to VSS on bits 2 and 3, whatever their schematics asked for, and
they were used only to find the direction.

Two things cost decision time at tap 1 at ss_cold, and why was not probed. One more unit to VSS
on every two units of bits 2 and 3 cost 0.18 ns (fifth row against the last), and a second
centring unit cost 0.18 ns (third row against the fourth). The second centring unit had put code
1000 0.4 to 1.2 mV below its tap at ss_cold, where one unit leaves it 0.7 to 1.4 mV above, and
the trim takes that up.

Fix
---

The trim switches sit under their columns, bits 1 to 3 carry one unit to VSS for every two on
the node, bit 0 carries none and bit 1 has 1.3 um units, and the lowest ballast group has no
ballast while the others carry 5.76, 7.84 and 9 um2 (cells/pf_cmp_core.spice and
cells/pf_cmp_tN.spice). On the extraction trimrange reaches 31.3, 30.4, 24.7 and 33.7 mV at
tt, ss_hot, ss_cold and ff_hot, and the steps at tt are 3.62 to 5.31 mV on taps 1, 16 and 31.
cmpdec decides in 1.136 and 1.166 ns at tap 1 at ss_hot and ss_cold, and in 1.108 and 1.104 ns
at tap 31. The converter's sign-off now simulates the extracted slices.

The node's wiring (16.1 fF on DIP) was not cut further. The step at tt is over 5 mV at three code
transitions (5.12 to 5.31 mV), where the design aims at 5 mV. On the schematic, which has no
plate wiring, bits 0 and 1 step by more than their share, so the schematic's trim is no longer
binary; the converter's figures come from the extraction.
