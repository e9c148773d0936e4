Whole-converter decks simulated twice
=====================================

A five-conversion probe of the power deck at tt printed its measures, wrote its record and then
started the same transient again. The log held two ``Doing analysis`` lines, and the run took
twice its time.

Cause
-----

In batch mode ngspice runs the deck's ``.tran`` once more after the ``.control`` block ends, even
when the block has already called ``run``. A three-element RC deck shows the same.

Fix
---

Every deck whose ``.control`` block calls ``run`` ends that block with ``quit``
(benches/gen_converter_benches.py writes it into the converter decks).

The bubble and encdelay decks, which netlist/gen_encoder.py types out, kept the fault until the
slope tracker's closed-loop bench was written from the same generator: their ``.control`` blocks
ended without ``quit``, so each of their CI runs simulated its transient twice. The generator now
ends every encoder deck with ``quit``.
