Comparator kick shifted every threshold in the whole converter
==============================================================

The first whole-converter runs at tt read codes far from the input. The sine deck's codes sat 5
to 11 LSB low and the fit of the sampling instant ran to the edge of its window, so no figure came
out. The trim bench, which holds all 31 slices on the ladder, put every threshold 56 to 144 mV
above its ideal before trim. The slice benches had shown nothing, because each held one to three
slices on a stiff source.

Cause
-----

Every first stage moves its input pair between two states each cycle. When CLK falls the reset
devices lift DIP and DIN to VDD and the pair pulls its tail up behind them, so the channels
empty into the gates. When CLK rises the tail drops and the channels fill again. A short probe
of four conversions (DC steps, tt) showed what that does to the inputs:

- VIN moved by 80 to 250 mV, and each slice sees it through a 31st share of the 100 ohm
  source, about 3.1 kohm.
- With 150 fF on each tap, the taps moved less than VIN while a comparator was deciding.
- The reset kick raised every tap by about 0.28 V at once. The ladder returns that common-mode
  charge only through its ends, with a time constant near 1 ns, so the taps were still 30 to 60
  mV high when the next sample began.

The comparators therefore saw VIN below its tap by tens of millivolts at the decision, and the
error grew towards mid-ladder.

Attempts
--------

Each attempt was simulated with the same probe: the whole converter at tt, VIN held for one
cycle each at 16.5, 16.5, 1.0, 16.5, 27.5, 12.5, 21.5 and 4.5 LSB above VREFN, and the count of
set T read after each conversion. The right counts are 16, 0 or 1, 16, 27, 12, 21 and 4. The
first conversion follows the power-up and is not counted.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Design
     - Codes read for 16, 1, 16, 27, 12, 21, 4
   * - as first drawn (150 fF taps)
     - 9, 0, 9, 16, 6, 12, 0
   * - pair drains cut from DIP and DIN while CLK is low
     - 1, 0, 0, 0, 0, 0, 0 (the surge at evaluation decides)
   * - tap capacitors of 2 fF
     - 20, 0, 20, 25, 18, 22, 6
   * - input pair 8 um instead of 32 um, 2 fF taps
     - 20, 0, 19, 25, 17, 22, 6
   * - input pair 8 um, 40 fF taps
     - 14, 0, 14, 23, 11, 18, 0
   * - 3.1 kohm from tap to gate, 2 fF taps
     - 21, 0, 21, 27, 19, 24, 11
   * - 3.1 kohm from tap to gate, 150 fF taps
     - 14, 1, 13, 23, 10, 17, 3
   * - 3.1 kohm from tap to gate, 80 fF taps
     - 15, 0, 14, 24, 11, 19, 4
   * - 3.1 kohm from tap to gate, 55 fF taps
     - 16, 0, 16, 25, 12, 20, 4
   * - 3.1 kohm from tap to gate, 45 fF taps
     - 17, 0, 17, 26, 13, 21, 4
   * - 3.1 kohm from tap to gate, 40 fF taps
     - 17, 0, 17, 26, 14, 21, 5

Reference isolation
-------------------

The second design gave each slice 3.1 kohm of rppd from its tap to its gate, the share of VIN's
source that one slice sees, so that the kick landed alike on INP and INN and cancelled in the
pair. The tap capacitors were cut from 150 fF to 45 fF, so that the ladder as a whole took the
kick as VIN did, and the slice benches drove INP through the same share (31 x 100 ohm with a
31st of the VIN wire). A fixed source impedance thus became a condition of use.

That fix was partial. The kick on VIN depends on how many comparators have VIN above their tap,
while each slice's reference network is matched to one fixed share. The front end with a shared
VIN (``make frontend-check`` at tt, VIN rising 1 mV a conversion, mid-scale trim) put the
thresholds +9 mV from ideal at tap 1, -11 mV at tap 11, 0 at tap 21 and +38 mV at tap 31, so
the top codes came late and code 31 was missing from the ramp. The sine at tt read within 3 LSB,
and a source of 50 or 200 ohm moved every threshold by 5.6 to 9.9 LSB.

Sampled inputs
--------------

The third attempt keeps the kick off VIN and the ladder altogether. Each slice now samples both of
its inputs onto its own 40 fF hold capacitors through CMOS switches, which open just before the
comparators' CLK rises, and the pair evaluates what it holds. The kick lands on the slice's two
hold nodes, alike at its threshold, and the pair rejects it as common mode. The 3.1 kohm resistor
is gone, and the taps keep their 45 fF. The switches themselves first moved the thresholds
(doc/failures/switch_injection.rst). With the final sizes and the centring unit of
doc/notes_cmp.rst the slices' thresholds at code 1000 sit 0.6 to 1.6 mV above taps 1, 16 and 31
at tt (trimrange), and the whole converter's
results are in the README. The front end with a shared VIN (``make frontend-check`` at tt, as
above) now puts all 31 thresholds 0 to +4 mV from ideal, where it read -11 to +38 mV before.
