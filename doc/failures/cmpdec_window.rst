Decision bench stopped looking before the limit
===============================================

On the extracted slice at ss_hot, cmpdec printed no decision for three of the five cycles at
tap 1, and signoff voided the run because the measure t1 found nothing.

Cause
-----

The deck looked for the outputs' split only until 2.35 ns into each cycle and read the outputs
at 2.3 ns. At ss_hot the slices' CLK rises 1.23 ns into the cycle, so the window closed 1.12 ns
after CLK, under the row's 1.2 ns limit. A decision of 1.14 ns could not be measured at all, so
the row could neither pass nor fail on it.

Fix
---

The window now runs from the cycle's start to 1.8 ns after the slices' CLK rises, and the
outputs are read at that moment. CLK stays high for half of the 4 ns period, so the read still
comes before the reset. With it the same layout measured 1.145 ns at ss_hot.
