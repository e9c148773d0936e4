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

Fix
---

Not complete. The present layout keeps the new floorplan (the field directly under the core row,
the trim row and its channel below the field) with the first cut's core row, so CLK reaches HP
and HN alike (0.07 and 0.10 fF). The wiring that dilutes the step came down from about 13.7 to
11.2 fF on DIP, and the reach at ss_cold rose only from 16.2 to 16.75 mV up and from 17.9 to
19.34 mV down, so trim_range still fails there on the extraction. Until it holds, the
converter's sign-off keeps the slices' schematics (signoff/pending, layout). The rest sits mostly in the 25 um track between
the pair's halves and in the field. The input pair drawn as one interdigitated group with shared sources (about 4.5 um
wide) beside the foot, with the exits landing on its drains and the CLK stubs kept clear of the
hold nodes' stubs, would remove most of the track, and the hold capacitors moved away from the
axis would let the node's strip start next to the pair.
