Column wiring at the present pitch cost the typical sine its last LSB
=====================================================================

netlist/gen_levels.py wrote VIN, SMP, SMPB, CLKC and CLKCB as 31 R-C segments fed at the middle,
at the present slice's pitch of 44.9 um with TopMetal2 spines (VIN 4 um, the clocks 2 um wide).
That puts about 295 fF of wire on VIN and 259 fF on each clock spine, where the lumped loads of
the first landing were 64 fF on VIN and SMP and 500 fF on CLKC and CLKCB. In the clean-clone CI
run at c8ab111 the ramps still read 1 LSB with 32 codes at every corner, but the typical sine
read 2 LSB worst (function_typical, limit 1 LSB): two samples near codes 25 and 26 read two codes
low at the fitted delay of 0.175 ns, against 0.3 ns before.

Cause
-----

Not isolated. The heavier SMP and SMPB slow the sampling edge while the lighter CLKC speeds the
comparators' clock, and both shorten the gap between the far slice's switch turning off and the
comparators' foot turning on; VIN's extra 0.23 pF also delays the input by about 23 ps. A
1.39 mm column is what the compact slice is drawn to avoid.

Fix
---

The converter keeps the lumped loads of the first landing until the 15 um slice is in the
netlists, whose column is a third as long. The segment writer is kept with the bootstrapped
front end's work.
