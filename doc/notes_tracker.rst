Slope tracker
=============

pf_tracker (rtl/pf_tracker.sv) gives the encoder its slope flag DIR. On each rising edge of CK it
compares the code on D, which the output register put there one cycle before, with the code it
saw at the previous edge. DIR goes high when the code rose and low when it fell, and it holds when
the two are equal. RSTN clears the comparison register and sets DIR high (rising) at once, without
a clock. The first code after reset only loads the comparison register, so DIR stays high until
the code moves.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - CK from pf_clkgen, 250 MHz, the same clock as the output register
   * - RSTN
     - input
     - asynchronous reset, active low
   * - D[4:0]
     - input
     - the converter's code, from the five sg13g2_dfrbp_1 of the output register
   * - DIR
     - output
     - 1 for a rising input, to the encoder's sg13g2_buf_4 and the 15 even-bit correction cells

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Register
     - Reset
     - Content
   * - previous[4:0]
     - 0
     - the code seen at the last edge
   * - primed
     - 0
     - high once a code has been loaded since reset
   * - DIR
     - 1
     - the slope of the last two codes that differed

In the converter the loop has two cycles of latency. The code of sample n is registered at edge
n + 1 and reaches the tracker at edge n + 2, so sample n is encoded with the slope of codes n - 2
and n - 3. A bubble read as K - 2 on a rising input can therefore turn DIR to falling until the code rises
again.

The model of the tracker is model/slope.py. ``track(codes)`` returns DIR after each edge starting
from reset, and ``Tracker`` has ``clock(code)`` and ``reset()`` for a loop that needs its own
timing. For example, ``track([10, 8, 8, 9, 9])`` gives ``[1, 0, 0, 1, 1]``.

Bench against the model
-----------------------

benches/tracker.py (bench tracker, row tracker_bench) makes the codes of the converter with the
model in the loop. It takes the ideal ladder (thresholds 0.65 V + k x 12.5 mV, T[k] high when VIN
is above threshold k), clears the comparator just below the top one where a bubble is wanted, and
encodes T with the exact correction and ROM logic of netlist/enc_logic.py and the DIR that the
model gives at that sample. The record is built from these parts:

* two reset cycles, then the rail falling from 1.0 V by 300 mV at 125 mV/ns and holding,
* the rail rising from 0.7 V by 300 mV at 60 mV/ns and holding,
* two more reset cycles,
* ramps up and down over the whole range at 1.3 and 0.5 LSB a conversion, with a single bubble
  every third and fourth conversion,
* the slow ramp again with a seeded dither of up to 0.4 LSB and a bubble every fifth conversion.

That is 330 cycles, 130 of them with DIR falling, many equal codes, and direction changes caused
by bubbles. The script writes the codes, RSTN and the model's DIR to tracker_vectors.txt in the
run folder, one cycle a line, reads the file back, and runs benches/tb_pf_tracker.sv in Icarus
(iverilog -g2012). The testbench changes D and RSTN 0.3 ns after each rising edge, as the output
register would, and compares DIR with the model 1 ns after the next edge. It prints cycles and
failures. A missing or garbled vector file, an Icarus error, or a cycle count that differs from
the file's ends the bench with an error and no figure.

Reset test
----------

benches/tb_pf_tracker_reset.sv (bench tracker_reset, rows tracker_reset and the project's own
tracker_reset_value) starts with CLK, D and RSTN unknown. It asserts RSTN with CLK and D unknown,
then clocks with D unknown, then with D toggling, and then with both unknown again. It releases
RSTN just after an edge and clocks a rising, a falling and an equal code. It then asserts RSTN
again while DIR is low and CLK is high, and releases it while CLK is low. Each of its 20 checks
counts DIR as unknown (X or Z) or as a wrong value (not 1 in reset, or not the slope after
release).

Flow
----

benches/tracker_flow.py (bench tracker_flow) runs the kit's stock OpenROAD-flow-scripts
($FLOW_HOME, platform ihp-sg13g2) with flow/pf_tracker/config.mk, in the run folder's flow/
subfolder, on two cores. The flow repairs at both Liberty corners (slow 1.08 V 125 C, fast 1.32 V
-40 C) with 50 ps of setup and hold margin. The core is 80 by 76 um, because the platform's
TopMetal power stripes did not fit a 40 um core. The clock tree is built from sg13g2_buf_8, and only the
inputs get port buffers, because DIR's own inverter drives the 15 fF load faster than a port
buffer would.

After the flow, flow/pf_tracker/timing.tcl loads the routed database with the flow's RCX
parasitics, one Liberty corner at a time, with propagated clocks and a 5% derate (early 0.95,
late 1.05). It reports the worst setup and hold slack and the
latest and earliest arrival of DIR after the CLK pin's edge. A failed flow step, a missing
database or parasitics file, a routing log that does not complete, any check_setup warning or a
number that cannot be read ends the bench with an error and no figure.

The constraints (flow/pf_tracker/constraint.sdc) are these.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Item
     - Value
     - Reason
   * - CLK period
     - 4 ns
     - 250 MHz, driven by a sg13g2_buf_4
   * - D input delay
     - 0.1 to 0.45 ns
     - the register's clock-to-output is 0.35 ns at the slow corner and 0.14 ns at the fast one,
       into 15 fF
   * - RSTN input delay
     - 0.1 to 1.0 ns
     - released by a reset synchroniser on the same clock
   * - DIR load
     - 15 fF
     - the encoder's sg13g2_buf_4 input and about 10 fF of wire
   * - DIR output delay
     - 0 to 3.3 ns
     - DIR must be at the encoder by 0.7 ns after CK, and must not move before the edge

The earliest EVAL comes about 1 ns after CK at the fast corner, where the encoder's buffer, the
correction cells and the a·b̄ gates take well under 0.3 ns. At the slow corner EVAL waits for the
slowest comparator, so the 0.7 ns budget holds there with margin too. A first budget of 0.6 ns was
missed by 0.15 ns, with the flow's default two-level tree of sg13g2_buf_4 and a port buffer on DIR.
The check that DIR is early enough in the converter is the d_cosim bench (row tracker_cosim),
which drives DIR at the delays below.

Results
-------

The figures come from ``make tracker`` at commit 38bdcf4 (the three ``signoff sim`` runs). The
bench and the reset test are RTL simulations in Icarus 13.0. The flow's figures are OpenSTA's on
the routed layout with RCX parasitics, at the kit's Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - judged
   * - tracker.failures (330 cycles)
     -
     -
     - 0
   * - tracker_reset.unknown_outputs (20 checks)
     -
     -
     - 0
   * - tracker_reset.wrong_values
     -
     -
     - 0
   * - tracker_flow.route_violations
     -
     -
     - 0
   * - setup slack, ns
     - 0.0755
     - 0.4338
     - 0.0755
   * - hold slack, ns
     - 0.0450
     - 0.0734
     - 0.0450
   * - DIR after CLK, earliest to latest, ns
     - 0.5638 to 0.6245
     - 0.2402 to 0.2662
     - 0.6245 (slow), 0.2402 (fast)

The routed tracker has 41 cells (7 flip-flops, 3 clock buffers) in 700 um². On DIR's latest path at
the slow corner (derated) the clock tree takes 0.25 ns, the flip-flop 0.30 ns and DIR's inverter
0.07 ns. The three runs
take about one CPU-minute together, almost all of it in the flow. The flow's GDS has not been
through the kit's DRC or LVS decks, and the tracker is not yet in the macro's layout.

The planted fault tests/faults/tracker_equal_reads_falling.patch drops the hold on equal codes.
With it the tracker bench counts 88 failures in 330 cycles (``signoff sim`` of the tracker bench
in a patched copy of the project). Its [[fault]] entry has not been run through ``signoff run``.
