Whole-converter operating point fails at ss_cold
================================================

The ramp deck stopped at ss_cold before its first time step: dynamic gmin stepping, true gmin
stepping and source stepping all failed, with a singular matrix reported at a comparator's
first-stage node, and ngspice gave up with "Transient op failed, timestep too small". The same
deck found its operating point at tt.

Cause
-----

With CLK low the converter holds 31 SR latches, the clock splitter's cross-coupled keepers and
the evaluation latch, each with two stable states and a metastable one. At 1.08 V and -20 C the
Newton steps do not settle on any one of them.

Fix
---

The converter decks start from zero with ``uic`` and ramp VDD and the bench supply from 0 to
their corner value over 0.5 ns, before the first clock edge at 1 ns, as the part powers up. The
first two codes are dropped from every record and power is taken from the third cycle on, so
the power-up does not enter a figure. A five-conversion power probe ran this way at ss_cold
(3.02 mW) and ff_hot (3.85 mW).
