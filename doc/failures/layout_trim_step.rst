Drawn slices shrink the trim step
=================================

With the four drawn slices in signoff/pemroflash.toml, trimrange on the extracted slices reached
20.8 mV up and 23.3 mV down at tt, with steps of 2.45 to 4.00 mV, and 16.2 mV up and 17.9 mV
down at ss_cold, with steps of 1.98 to 3.25 mV (``signoff sim signoff/pemroflash.toml trimrange
--corner tt`` and ``--corner ss_cold``). The schematic reached 29.3 and 22.5 mV there, with
steps of 3.81 to 4.89 and 2.88 to 3.95 mV. trim_range needs 20 mV, so the row now fails at
ss_cold.

Cause
-----

A trim unit moves the threshold by its share of the first-stage node's capacitance. The
schematic carried 3 fF of wiring on DIP and DIN, and the ballast groups (1.69 to 6.25 um2, about
2.5 to 9.4 fF) were set on top of that. The drawn slice carries 18.6 fF on DIP and 19.4 fF on DIN
(pf_cmp_t1, Magic), of which about 7 fF is to VSS and the rest to HP, DIN, the tail and the
clocks. DIP's wiring alone runs about 56 um: the exit from the capacitor field to the core
channel, a track from one end of the input pair to the other, and the stubs. The part that lies
between a unit's top plate and its own bottom plate (TopMetal1 beyond the MIM, about 0.3 fF a
unit) only enlarges the unit and does not cost step.

Fix
---

Not made yet. The wiring on DIP and DIN has to come down by roughly two thirds, or the ballast
groups have to be set again on the extracted load, which the smallest group cannot follow since
it is already close to the smallest legal MIM. The input pair drawn as one device with shared
sources (about 4.5 um wide instead of about 14 um) would shorten DIP's and DIN's tracks the most.
