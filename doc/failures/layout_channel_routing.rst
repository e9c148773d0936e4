First slice layout decided late and with an offset
==================================================

The first layout of the slice passed DRC and LVS at once, but its extraction decided in 1.26 ns
at tt against 0.51 ns for the schematic, and gave 2 wrong decisions out of 10 at 6.25 mV
(``signoff sim signoff/pemroflash_slice.toml cmpdec --corner tt``, extracted). At ss_hot
neither output had split when the bench read it.

Cause
-----

Every net had one Metal3 track in a single channel of 31 tracks between the NMOS and PMOS rows,
so the trim nets, the clocks and the first-stage nodes all ran side by side across the slice.
Magic found 26 fF of wiring on DIP, 19 fF on OUTP and 7.7 fF between OUTP and OUTN, where the
schematic assumed 3 fF on DIP. The order of the tracks also put SMP next to HP only (4.1 fF
against almost nothing on HN), and DIP one track from HN while DIN was three tracks from HP. A
sampling edge and a falling first-stage node therefore moved the two hold nodes by different
amounts, which is an input offset of several millivolts.

Fix
---

- The trim switches and inverters moved to a row of their own with a channel of their own, so
  that the core channel holds only the core's nets.
- TAIL and LAT are joined on Metal2 inside their rows, with no track.
- The latch NMOS moved to the middle of the pair (xinp, xinn, latch and foot, xinn, xinp), and
  each gate contact and non-rail source contact sits 0.6 to 0.7 um away from the drain strip, so
  that stubs of different nets no longer run at minimum spacing.
- The tracks are ordered so that DIP and DIN, and HP and HN, have the same neighbours, with an
  empty track between sensitive nets and no clock next to a hold node.
- The exits of HP, HN, DIP and DIN step aside on Metal4 wherever they would run straight over a
  Metal2 stub.

The slice now decides in 0.717 ns at tt and 1.145 ns at ss_hot with no wrong decision
(extracted), which meets the 1.2 ns limit but not the 1.0 ns design target
(doc/notes_layout.rst).

One further step was taken back. Moving every shorter device out to the channel edge, so that all
drain bars ended on one line, and packing the PMOS row closer to the axis took OUTP from 7.3 to
6.4 fF and TAIL from 7.9 to 6.4 fF. The faster polarity at tap 1 gained 0.09 ns, but the slower
one lost 0.08 ns and reached 1.216 ns at ss_cold, over the limit, so the offset of the drawn
slice had grown. The cause was not found before the layout was handed on.
