Comparator slice layout (pf_cmp_t1, pf_cmp_t7, pf_cmp_t17, pf_cmp_t25)
======================================================================

Each ballast group of the comparator is drawn as its own slice by ``layout/pf_cmp.py``, a gdstk
script that takes the group's first tap (``make layout`` draws all four into ``build/layout/``).
The four slices differ only in the ballast capacitor on DIP and DIN (none, 2.4, 2.8 and 3.0 um
square), which sits in a slot sized for the largest, so every other shape is in the same place.
The schematics are ``cells/pf_cmp_tN.spice``, each the shared core ``cells/pf_cmp_core.spice``
with its two ballast MIMs.

.. image:: layout_pf_cmp.png

The picture is pf_cmp_t25 as drawn by ``make layout``. The slice is 113.0 x 44.9 um
(5070 um2, the same for all four).

Floorplan
---------

From the bottom up the slice holds:

- the trim row, the four NMOS halves of the trim inverters at the axis and each NMOS trim
  switch under its own column of units, on their own VSS rail over a continuous ptap;
- the trim channel, Metal3 tracks for the trim code and short ones for the switches' drains;
- the capacitor field on Metal5 and TopMetal1, the P side left of the axis and the N side its
  mirror image on the right;
- the VSS rail over a continuous ptap, directly on top of the field;
- the core row: the input pair, the foot, the latch NMOS, the hold-downs and the NMOS sampling
  switches;
- the core channel;
- the PMOS row in one NWell: latch tail, latch PMOS, reset devices, PMOS sampling switches and
  the PMOS halves of the trim inverters, turned over under the VDD rail and its ntap.

The field is drawn upside down against the first cut, so that the row of units on DIP and DIN
is its top row, about 7 um under the core row. The exit of DIP or DIN therefore rises about
12 um on Metal4 through nothing but the VSS rail, where the first cut climbed 23 um through the
trim channel and the trim row. In the core channel each exit keeps 0.6 um from the core
row's stubs. Each bit's bottom plate drops on Metal4 straight to its switch below. With the
switches packed at the axis, the plates ran along the trim channel side by side and took 7.0 to
14.2 fF of wiring, about a third of it from one another, which shrank the steps of the small bits
most (doc/failures/layout_trim_step.rst).
Every NMOS diffusion lies within 4 um of a ptap and every PMOS diffusion within 3 um of the
ntap, well inside LU.b's and LU.a's 20 um. Both VSS rails are tied to the field's VSS plates on
Metal5.

Wiring follows one rule throughout. A transistor carries its drains to a Metal1 bar on the
channel side, its gate to a poly contact on the same side and its sources either straight into
the rail or to a Metal1 bar on the rail side. The NMOS rows reach their channel on Metal2, the
PMOS row and the capacitor field on Metal4, and each net has one Metal3 track. TAIL and LAT are
joined inside their rows by a Metal2 bar along the sources instead. The PMOS row keeps its pins
1.2 um from every exit, because the trim inverters' stubs run down past the exits and through
the field to the trim channel.

Matching
--------

The input pair is drawn as four two-finger devices in the order xinp, xinn, (latch and foot),
xinn, xinp, so both devices share one centroid, and the right half of the core row is the mirror
image of the left. The foot sits on the axis with a gate contact at each end, so CLK reaches
both sides alike. The hold capacitors are a mirrored pair beside the axis, each with its switch
pair on its own side.

The track order in the core channel was chosen for the first-stage nodes. DIP and DIN lie one
empty track apart, between HP below and HN above with one empty track on each side, and the
latch outputs and clocks lie above. The extracted slices give these node loads from the wiring
alone (Magic's capacitance, summed over every neighbour, from ``signoff run
signoff/pemroflash_slice.toml``):

.. list-table::
   :header-rows: 1

   * - Net
     - P side (fF)
     - N side (fF)
     - first cut, P and N (fF)
   * - DIP, DIN
     - 16.1
     - 16.6
     - 18.6, 19.4
   * - DIP, DIN without the units' own bottom plates
     - 11.2
     - 11.3
     - 13.7, 14.1
   * - HP, HN
     - 10.9
     - 11.3
     - 10.6, 11.2
   * - bottom plates of bits 0 to 3
     - 2.9, 5.7, 7.2, 11.2
     - 2.9, 5.7, 7.2, 11.2
     - 7.0, 9.8, 11.7, 14.2 (switches at the axis)
   * - OUTP, OUTN
     - 7.4
     - 7.5
     - 7.3, 7.5
   * - LAT
     - 3.6
     -
     - 3.6
   * - TAIL
     - 7.9
     -
     - 7.9

pf_cmp_t25 carries 0.25 fF more on each first-stage node. About 4.9 fF of DIP's load lies
between its TopMetal1 strip and the units' own bottom plates. That part only enlarges each unit
(about 2.45 fF in place of 2.15 fF, since TopMetal1 must be 1.64 um wide, wider than a unit) and
does not cost trim step. DIN carries the centring unit's 0.4 fF of the same kind on top. Of the
rest, about 3.4 fF lies in the field (the node's strip beside the ballast's VSS plate, the dummy
rows and the substrate) and the remainder in the core: the 25 um Metal3 track from one half of
the pair to the other, the pair's drain strips beside TAIL, and HP, which lies two tracks below.
The goal of about 7 fF a node was not reached (doc/failures/layout_trim_step.rst).

CLK reaches HP and HN alike (0.07 and 0.10 fF). With the pair joined at the axis, the HN exit
rose along the foot's CLK stub and took 0.85 fF from CLK, about 15 mV of offset, so that order
was taken back.

The trim units of each side form one array of two rows, the DIP row (top plates on one TopMetal1
strip, bottom plates one Metal5 plate per bit) and under it the row of units to VSS (top plates
one TopMetal1 strip per bit, on one VSS plate). Bits 1 to 3 have one unit to VSS under every
other unit, and bit 0 has none. Each bit's two rows are joined by a TopVia1 in the gap between
them, where its Metal4 exit also leaves. Dummy units, both plates on VSS, line the array above
and below and close its outer end, and the P side carries a dummy pair where the N side has its
centring unit, so both sides see the same neighbours. LVS drops the dummies as
shorted. The dummy row next to the node's strip stands 3.64 um from it instead of the minimum
1.64 um, and the dummy row's VSS plate ends under the dummy units instead of reaching to the
node's strip.

Results
-------

All figures below come from the extracted slices unless a row says schematic. The first cut's
figures are in doc/failures/layout_trim_step.rst.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, kit's KLayout decks (LU.b, M1.e, M1.f, M2.e to M5.f and TM1.a among the rules run)
     - 0 errors in each of the four slices
     - ``signoff run signoff/pemroflash_slice.toml --only drc,lvs``
   * - LVS, Magic and netgen
     - match for pf_cmp_t1, pf_cmp_t7, pf_cmp_t17 and pf_cmp_t25
     - same run
   * - wiring capacitance, all nets
     - 202 fF a slice (first cut 221 fF)
     - pf_cmp_t1's extraction in the cmpdec run below
   * - comparator_decision, ss_hot (tap 1, tap 31)
     - 1.136 ns (1.136, 1.108), limit 1.2 ns, no wrong decision (first cut 1.145 ns)
     - ``signoff sim signoff/pemroflash.toml cmpdec --corner ss_hot`` with the layout keys
   * - comparator_decision, ss_cold (tap 1, tap 31)
     - 1.166 ns (1.166, 1.104), limit 1.2 ns, no wrong decision (first cut 1.140 ns)
     - same, ``--corner ss_cold``
   * - energy a decision, ss_hot (tap 1, tap 31)
     - 183 and 222 fJ, budget 200 fJ
     - same run as ss_hot
   * - trim reach, smaller direction over taps 1, 16 and 31
     - 31.3, 30.4, 24.7 and 33.7 mV at tt, ss_hot, ss_cold and ff_hot, limit 20 mV (first cut
       16.2 mV at ss_cold)
     - ``signoff sim signoff/pemroflash.toml trimrange`` at each corner
   * - trim step at tt (taps 1, 16, 31)
     - 3.62 to 5.31 mV against the design range of 3.5 to 5 mV
     - same, ``--corner tt``

The decision row is met with 34 ps to spare at ss_cold, and the design target of 1.0 ns at ss is
not met. Tap 1 is the slower end at both slow corners; at ss_cold its first stage integrates for
694 ps against 303 ps at tap 31, since its foot sees a tail of only 56 mV. The energy at tap 31
is over its 200 fJ budget by 22 fJ. On the first cut we reran the extracted tt deck with some
parasitic capacitors taken out: without those on OUTP, OUTN and LAT it decided in 0.558 ns
instead of 0.717 ns, without those on DIP and DIN in 0.761 ns (slower, although the first stage
integrated in 297 ps instead of 411 ps). The latch outputs are therefore still the next layout
step, with the NMOS and PMOS latch devices facing each other across a short channel of their
own. They were not shortened here.

The node's wiring, 11.2 fF beyond the units' own plates, was not cut further. The trim holds its
reach on the extraction because the units were set against it: fewer units to VSS on the small
bits, whose plates carry the most wiring a unit, and no ballast at taps 1 to 6. At tt the step
exceeds 5 mV at three code transitions (5.12 to 5.31 mV, where bits 1 and 3 switch).

Sign-off configuration
----------------------

``signoff/pemroflash_slice.toml`` lists the four slices with their layouts and the decision
bench. The decision row of an analog configuration is only judged when every cell that its bench
holds is drawn, so the ladder and the clock generator are not listed there. ``benches/cmpdec.sp``
includes ``cells/pf_ladder.spice`` and ``cells/pf_clkgen.spice`` itself, and a configuration that
does list them (``signoff/pemroflash.toml``) replaces those copies with its own cells. 
``signoff/pemroflash.toml`` gives the four slices their layout key as well, so every converter
bench that holds a slice (cmpdec, trimrange, trim, settle, ramp, sine, power and ramp500)
simulates their extraction.

The layout fault ``tests/faults/hold_capacitor_narrow.patch`` draws the N side's hold capacitor
5.0 um wide. The slice configuration remakes the layout with it (``make layout``) and expects LVS
to refuse the size, which it did in the run above.
