Front end unpowered in the whole-converter benches
==================================================

The first whole-converter probe (power deck cut to four conversions, tt) drew 16 uA from VDD and
the comparator clock never left ground. The operating point showed a node ``xbed.xdut.{vdd}`` at
0.36 V feeding every slice, while the encoder sat on the real 1.2 V supply.

Cause
-----

ngspice-45 rewrites a node that comes after the hundredth node of a subcircuit instance line
when its name matches a ``.param``. The front end's supply was its 192nd port, and every deck has
``.param vdd``, so ``VDD`` became ``{vdd}``, a floating node of its own. A ten-line deck of
resistors reproduces it: 98 signal nodes before ``vdd`` are fine, 100 are not.

Fix
---

``pf_frontend`` takes ``VDD VSS`` as its first ports (netlist/gen_levels.py writes them there,
and benches/frontend_check.sp follows). Port lists longer than a hundred nodes keep every
supply and every node named like a parameter (``VREFP``, ``VREFN``) near the front.
