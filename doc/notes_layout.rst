Comparator slice layout (pf_cmp_t1, pf_cmp_t7, pf_cmp_t17, pf_cmp_t25)
======================================================================

Each ballast group of the comparator is drawn as its own slice by ``layout/pf_cmp.py``, a gdstk
script that takes the group's first tap (``make layout`` draws all four into ``build/layout/``).
The four slices differ only in the ballast capacitor on DIP and DIN (1.3, 2.0, 2.4 and 2.5 um
square), which sits in a slot sized for the largest, so every other shape is in the same place.
The schematics are ``cells/pf_cmp_tN.spice``, each the shared core ``cells/pf_cmp_core.spice``
with its two ballast MIMs.

.. image:: layout_pf_cmp.png

The picture is pf_cmp_t25 as drawn by ``make layout``. The slice is 112.4 x 41.6 um
(4678 um2, the same for all four).

Floorplan
---------

From the bottom up the slice holds:

- the capacitor field on Metal5 and TopMetal1, the P side left of the axis and the N side its
  mirror image on the right;
- the trim channel, Metal3 tracks for the trim switches' drains and the trim code;
- the trim row, NMOS trim switches and the four NMOS halves of the trim inverters, turned over so
  that their sources share the VSS rail above;
- the VSS rail over a continuous ptap;
- the core row: the input pair, the foot, the latch NMOS, the hold-downs and the NMOS sampling
  switches;
- the core channel;
- the PMOS row in one NWell: latch tail, latch PMOS, reset devices, PMOS sampling switches and
  the PMOS halves of the trim inverters, turned over under the VDD rail and its ntap.

Every NMOS diffusion lies within 4 um of the ptap and every PMOS diffusion within 3 um of the
ntap, well inside LU.b's and LU.a's 20 um.

Wiring follows one rule throughout. A transistor carries its drains to a Metal1 bar on the
channel side, its gate to a poly contact on the same side and its sources either straight into
the rail or to a Metal1 bar on the rail side. The NMOS rows reach their channel on Metal2, the
PMOS row and the capacitor field on Metal4, and each net has one Metal3 track. TAIL and LAT are
joined inside their rows by a Metal2 bar along the sources instead, which took about 10 fF off
TAIL against a track. The exits of HP, HN, DIP and DIN step sideways on Metal4 just above the
field, so that they never run straight over a Metal2 stub of another net: Metal4 over a trim-code
stub had coupled 1.2 fF into HP.

Matching
--------

The input pair is drawn as four two-finger devices in the order xinp, xinn, (latch and foot),
xinn, xinp, so both devices share one centroid, and the right half of the core row is the mirror
image of the left. The foot sits on the axis with a gate contact at each end, so CLK reaches
both sides alike. The hold capacitors are a mirrored pair beside the axis, each with its switch
pair on its own side.

The track order in the core channel was chosen for the first-stage nodes. DIP and DIN lie one
empty track apart, between HP below and HN above with one empty track on each side, and the
latch outputs and clocks lie above. The extracted slice pf_cmp_t1 gives these node loads from
the wiring alone (Magic's capacitance, summed over every neighbour):

.. list-table::
   :header-rows: 1

   * - Net
     - P side (fF)
     - N side (fF)
   * - DIP, DIN
     - 18.6
     - 19.4
   * - HP, HN
     - 10.6
     - 11.2
   * - OUTP, OUTN
     - 7.3
     - 7.5

DIN carries 0.8 fF more than DIP. The xinp devices are the outer two of the pair and the xinn
devices the inner two, next to the latch, which is the likeliest source; it was not separated
out. Neither side's node lies next to a clock track.

The trim units of each side form one array of two rows, the DIP row (top plates on one TopMetal1
strip, bottom plates one Metal5 plate per bit) and above it the row of units to VSS (top plates
one TopMetal1 strip per bit, on one VSS plate). Each bit's two rows are joined by a TopVia1 in the
gap between them, where its Metal4 exit also leaves. Dummy units, both plates on VSS, line the
array above and below and close its outer end, and the P side carries a dummy pair where the N
side has its centring unit, so both sides see the same neighbours. LVS drops the dummies as
shorted.

TopMetal1 must be 1.64 um wide, which is wider than a unit. Each unit therefore carries about
0.3 fF of top plate over its own bottom plate beyond the MIM, so a unit on DIP loads DIP with
about 2.45 fF in place of 2.15 fF, which enlarges each trim step a little rather than diluting
it.

Results
-------

All figures below come from the extracted slices unless a row says schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, kit's KLayout decks (LU.b, M1.e, M1.f, M2.e to M5.f and TM1.a among the rules run)
     - 0 errors in each of the four slices
     - ``signoff run signoff/pemroflash_slice.toml``
   * - LVS, Magic and netgen
     - match for pf_cmp_t1, pf_cmp_t7, pf_cmp_t17 and pf_cmp_t25
     - same run
   * - wiring capacitance, all nets
     - 221 fF a slice
     - same run
   * - comparator_decision, ss_hot (tap 1, tap 31)
     - 1.145 ns (1.145, 1.105), limit 1.2 ns, no wrong decision
     - same run
   * - comparator_decision, ss_cold (tap 1, tap 31)
     - 1.140 ns (1.140, 1.096), limit 1.2 ns, no wrong decision
     - same run
   * - energy a decision, ss_hot (tap 1, tap 31)
     - 203 and 221 fJ, budget 200 fJ
     - same run
   * - decision at tt
     - 0.717 ns, no wrong decision
     - ``signoff sim signoff/pemroflash_slice.toml cmpdec --corner tt``
   * - decision at tt, schematic
     - 0.509 ns, no wrong decision
     - ``signoff sim signoff/pemroflash.toml cmpdec --corner tt --schematic``
   * - trim reach at tt, up and down (taps 1, 16, 31)
     - 20.8 and 23.3 mV, limit 20 mV (schematic 29.3 mV)
     - ``signoff sim signoff/pemroflash.toml trimrange --corner tt``
   * - trim step at tt (taps 1, 16, 31)
     - 2.45 to 4.00 mV, design range 3.5 to 5 mV (schematic 3.81 to 4.89 mV)
     - same run
   * - trim reach at ss_cold, up and down (taps 1, 16, 31)
     - 16.2 and 17.9 mV, limit 20 mV (schematic 22.5 mV)
     - same, ``--corner ss_cold``

The decision row is met, but not the design target of 1.0 ns at ss. At ss the slower of the two
polarities sets the figure (1.145 against 1.005 ns at tap 1, ss_hot), which points to an offset
of a few millivolts in the drawn slice itself. Most of the 40% that the layout adds at tt comes
from the latch outputs. We reran the extracted tt deck of the run above with some parasitic
capacitors taken out: without those on OUTP, OUTN and LAT it decided in 0.558 ns, without those
on DIP and DIN in 0.761 ns (slower, although the first stage integrated in 297 ps instead of
411 ps). The next layout step is therefore a tighter latch, with the NMOS and PMOS latch devices
facing each other across a short channel of their own.

The trim suffers more. The 16 fF of wiring that each first-stage node carries beyond the
schematic's 3 fF is almost twice the largest ballast (6.25 um2, about 9.4 fF), so the step
shrank to 2.45 to 4.00 mV at tt and to 1.98 to 3.25 mV at ss_cold, and the reach at ss_cold fell
to 16.2 mV up and 17.9 mV down (``signoff sim signoff/pemroflash.toml trimrange --corner
ss_cold``, extracted; the schematic reached 22.5 mV). trim_range needs 20 mV, so with the layout
keys in signoff/pemroflash.toml that row fails at ss_cold; it stands in signoff/pending, and
doc/failures/layout_trim_step.rst gives the cause. The trim bench and the whole-converter
benches have not been rerun on the extraction.

Sign-off configuration
----------------------

``signoff/pemroflash_slice.toml`` lists the four slices with their layouts and the decision
bench. The decision row of an analog configuration is only judged when every cell that its bench
holds is drawn, so the ladder and the clock generator are not listed there. ``benches/cmpdec.sp``
includes ``cells/pf_ladder.spice`` and ``cells/pf_clkgen.spice`` itself, and a configuration that
does list them (``signoff/pemroflash.toml``) replaces those copies with its own cells. In
``signoff/pemroflash.toml`` the four slices carry the same layout key, so every converter bench
now simulates the extracted slices. Of those benches only cmpdec and trimrange have been run on
the extraction.

The layout fault ``tests/faults/hold_capacitor_narrow.patch`` draws the N side's hold capacitor
5.0 um wide. The slice configuration remakes the layout with it (``make layout``) and expects LVS
to refuse the size, which it did in the run above.
