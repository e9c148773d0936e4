Front end against the slice benches at ss_hot
=============================================

frontend_check at ss_hot (shared VIN through 100 ohm, 1 mV a conversion, code 1000) against the
trim bench's untrimmed thresholds at ss_hot with nominal devices puts taps 13 and 23 3.19 mV
apart, where the budget is 0.25 LSB (3.125 mV). Every other tap is within 3.06 mV, and tt and
ff_hot are within 2.31 and 1.22 mV. The difference bows along the ladder, from -1.4 mV at tap 1
through +3.2 mV in the middle to -0.6 mV at tap 31.

Cause
-----

Not isolated. The miss is smaller than frontend_check's resolution (each threshold is known to
about 0.5 mV), and the bow follows the taps that settle slowest after tracking starts (tap 16 and
its hold node are 2.2 and 3.0 mV from settled at ss_hot in the settle bench). The same run shows
VIN's side far less settled (15 mV on the hold nodes after a full-scale step), but frontend_check
moves VIN by 1 mV a conversion, so little of that reaches its thresholds.

Fix
---

None yet. A faster switch and ladder (doc/failures/frontend_settling.rst) is the first thing to
try, with frontend_check at ss_hot run again after it.
