Sampled slice: trim step and offset
===================================

The first cut of the sampled slice (8 um x 0.13 um pair, 1 um foot, 0.5 um hold-downs, latch at
L = 0.13 um, the old ballast) missed three budgets in the slice benches at tt, schematic.

Trim step twice the target
--------------------------

trimrange put the steps at 7.4 to 9.9 mV, against 3.5 to 5 mV. The smaller pair runs at about
twice the ID/gm of the old 32 um pair, and the step follows ID/gm. Ballast alone needed about
60 fF on each first-stage node (20 and 31 um2 at taps 1 and 31), and cmpdec then drew 245 and
284 fJ a decision. Each trim unit's bottom plate now also carries one unit to VSS, so a unit that
is switched off still loads its node with about half a unit in series. One code step then moves
about one unit of capacitance between the nodes instead of 1.7, and a few um2 of ballast are
enough. A 3 um foot keeps tap 1's step at 4.1 mV, and the ballast groups were graded again
(taps 1 to 6, 7 to 16, 17 to 24, 25 to 31), because tap 1's reach at ss_cold and tap 8's step at
tt left about 2% of room in the old first group.

Offset sigma of 13 to 16 mV
---------------------------

A DC threshold search with 30 mismatch samples read 12.9, 13.5 and 15.8 mV of sigma at taps 1, 16
and 31. Runs with the mismatch of all but one group of devices switched off put 10 to 16 mV on the
latch and hold-downs. The 0.5 um hold-downs let the latch go before the first stage had built up
gain, so the latch's own mismatch decided. A wider latch core made it worse. The hold-downs are
now 2 um and the latch devices are at L = 0.26 um, which gives 9.0, 8.2 and 7.7 mV. The pair
alone gives 6 to 7 mV, so the 6.5 mV budget is still missed (notes_cmp.rst).

One slow decision at ss_cold
----------------------------

cmpdec at ss_cold took 1.16 ns on one cycle at tap 1, against 0.6 to 0.8 ns on the others, so the
decision depended on the previous cycle. It is gone with the new first stage (0.83 ns worst).

Centring unit without a DC path
-------------------------------

The fixed off unit that centres code 1000 was first drawn as two capacitors in series with no
device on their midpoint. Every slice bench then stopped on a failed operating point. The
midpoint now has a held-off NMOS like bit 0's switch, which gives it the same junction as an
off trim unit.
