Ramp at 500 MS/s at the slow corners
====================================

Seen
----

In the whole ``signoff run`` of CI (schematic), the ramp500 bench reads code 0 for every
conversion but one at ss_hot (1 code present against the stretch row's 32), and at ss_cold the
post script stops because D0 is between logic levels when it is read. At tt the same bench gives
all 32 codes.

Cause
-----

A 20-conversion copy of the ss_hot deck, saving the encoder's inner nodes, shows the ROM
working: B4 is high for every conversion above mid-scale. The register misses it. The code of a
conversion is decided while CK is high; EVAL then rises from the backstop that CK falling starts
(notes_encoder.rst, Evaluation timing), 0.76 ns after CK falls, and B settles 0.14 ns later. At
500 MS/s CK is low for only about 1 ns, so B settles 140 ps before the register's CK rises,
and the kit's flip-flop does not capture it at 1.08 V and 110 C (its setup time there was not
measured on its own). At 250 MS/s the same path has 2 ns.

Fix
---

Not made. The path from CK falling to B must shrink by about 0.2 ns at the slow corners, which
is what the encoder_delay_fast stretch row (0.8 ns against the 1.054 ns measured) asks for as
well. Both stand on the pending list (row stretch).
