Hold nodes not settled when SMP falls
=====================================

The settle bench (benches/settle.sp, row frontend_settled) steps VIN from full scale (1.05 V)
down to tap 1 (0.6625 V) at the start of a track phase and reads the shared nodes and the hold
nodes where SMP falls. Every slice's HP node follows VIN, so all of them sample VIN at 0.6625 V,
the level at which the input switch is weakest. The first runs (``signoff sim
signoff/pemroflash.toml settle``, schematic) put them outside 1.25 mV at every corner:

=========  =====================  ========  =======  ==========================
Corner     HP, slices 1/16/31     VIN       tap 16   HN, slice 16
=========  =====================  ========  =======  ==========================
tt         3.6, 3.9, 4.0 mV       1.2 mV    1.1 mV   1.5 mV
ss_hot     14.5, 15.2, 15.4 mV    2.6 mV    2.2 mV   3.0 mV
ss_cold    21.3, 22.3, 22.6 mV    2.5 mV    1.6 mV   2.3 mV
ff_hot     0.6, 0.7, 0.7 mV       0.3 mV    1.1 mV   1.3 mV
=========  =====================  ========  =======  ==========================

With the slices' extraction (the CI run at commit 9f925be) the same bench reads further out.
Each hold node there carries about 11 fF of wiring beside its 40 fF capacitor, which the switch
must charge as well; no run has separated that from the rest of the extraction.

=========  =====================  ========  =======  ==========================
Corner     HP, slices 1/16/31     VIN       tap 16   HN, slice 16
=========  =====================  ========  =======  ==========================
tt         8.8, 9.2, 9.3 mV       2.1 mV    1.7 mV   2.2 mV
ss_hot     29.4, 30.6, 31.4 mV    3.3 mV    3.9 mV   5.3 mV
ss_cold    37.5, 38.6, 39.7 mV    2.7 mV    3.2 mV   4.4 mV
ff_hot     1.0, 1.1, 1.1 mV       0.4 mV    1.2 mV   1.5 mV
=========  =====================  ========  =======  ==========================

Reading the nodes where SMP starts to fall (90% of the supply) instead of at its midpoint gives
the same hold-node figures within 0.1 mV, so they come from tracking and not from the switches'
charge at the edge.

Cause
-----

The input switch at 0.65 V is 2.9 kohm at tt, 6.2 kohm at ss_hot and 11.6 kohm at ss_cold
(switchres bench), where the budget is 2 kohm at ss_cold. At the slow corners the NMOS is off at
that level and the 2 um PMOS alone carries it with about 0.1 V of overdrive. The PMOS was kept at
2 um because a wider one moved the thresholds apart (doc/failures/switch_injection.rst). Tap 16,
the node with the highest resistance to the references, also comes back too slowly after it has
given its slice's hold capacitor the previous sample.

Attempts
--------

Both attempts were run on copies of the tree, with the SMP and SMPB loads of the absent slices in
the slice bed raised for the larger gates. The thresholds come from the aperture deck's DC search
on taps 1, 16 and 31 (code 1000, tt, schematic), and the on-resistance from the switch bench at
ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Switch on each input
     - Thresholds at taps 1, 16, 31
     - At 0.65 V, ss_cold
   * - as drawn: PMOS 2 um, NMOS 3 um
     - +0.6, +1.2, +1.6 mV
     - 11.6 kohm
   * - PMOS 12 um (4 fingers), 6 um PMOS dummy on the hold node, gate on SMP
     - -2.1, -9.8, -18.6 mV
     - 1.94 kohm
   * - as above, with a second 6 um dummy on the input side
     - +0.9, -1.7, -6.0 mV
     - 1.94 kohm

The dummies take back the channel charge that the wide PMOS leaves on the hold node, but most of
the error comes from the input side. There VIN is one 31st of a shared node behind 100 ohm, so
the charge that a wide switch releases moves VIN while the switch is still closing. The second
dummy on the input side takes most of it back, and the thresholds still spread by 6.9 mV along the
ladder, where the drawn slice spreads by 1 mV. Both attempts also put about six times the gate on
the SMPB spine, which pf_clkgen was not sized for.

A screen of the PMOS alone at ss_cold (switch bench, schematic) gave 3.9 kohm at 6 um and 1.9 kohm
at 12 um with the bulk on VDD, and 6.1, 3.1 and 2.0 kohm at 2, 4 and 6 um with the bulk tied to
the switch's own side in a well of its own, which removes the body effect. This was not carried
into a threshold search.

Status
------

Not fixed. The row frontend_settled is on the pending list with these figures.
