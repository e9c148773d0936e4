Slope tracker in the analog benches
===================================

The slope tracker (rtl/pf_tracker.sv) registers DIR on CK rising from the code it sees on D and
the one before it. In ngspice we run that RTL itself, in Icarus Verilog, through the XSPICE model
d_cosim, so the encoder's correction cells are driven by the tracker's own decisions rather
than by a source in the bench.

How the tracker enters ngspice
------------------------------

``make cosim`` compiles rtl/pf_tracker.sv with the wrapper rtl/pf_tracker_cosim.sv into
build/cosim/pf_tracker.vvp (``iverilog -g2012``), and ``make netlists`` runs it first. The
wrapper gives d_cosim one input vector and one output vector, because the co-simulation takes
its ports in vector order and separate ports are easily crossed. The hand-written
netlist/pf_tracker.spice wraps the image as the subcircuit pf_tracker:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - register clock CK, 10 fF for seven flip-flops and their clock buffer
   * - RSTN
     - input
     - asynchronous reset, active low; DIR is 1 after reset
   * - D0 to D4
     - input
     - the output register's code, 3 fF each
   * - DIR
     - output
     - 0 to VDD with 60 ps edges
   * - VDD, VSS
     - supply
     - reference for the loads only; the co-simulated logic draws no current

The inputs cross into logic through an adc_bridge at half the supply with 1 ps delays, and DIR
leaves through a dac_bridge. The d_cosim delay is set to ``tracker_delay`` less those 1 ps and
half the output edge, so the time from CLK at half the supply to DIR at half the supply is
``tracker_delay``. That parameter is set once, at the top of netlist/pf_tracker.spice, from the
routed CLK-to-DIR delay of the tracker's flow with its 5% derate: 0.2402 ns at ff_hot (the fast
Liberty corner) and 0.6245 ns at every other corner (the slow one, tt included, since a late DIR
is the hazard).

Decks reach the image as ``$ROOT/build/cosim/pf_tracker.vvp``. signoff replaces ``$ROOT`` and
links the image into the run folder, since ngspice lowers the case of a path in ``sim_args``. A
run without the image fails.

In the converter
----------------

The tracker sits in the top level (netlist/pemroflash.spice, typed out by netlist/gen_levels.py)
on CK from pf_clkgen and on D0 to D4, and drives the encoder's DIR through a kit sg13g2_buf_1.
The encoder buffers DIR once more (sg13g2_buf_4) before its 15 correction cells. XSPICE inside
the top subcircuit gave no trouble, so the tracker did not have to move into the testbed. DIR is
no longer a pin of the macro, and RSTN is now a real pin. Every converter deck (sine, ramp,
ramp500, power, quick, ramp16) holds RSTN low over the first two CLK edges and releases it at
1 ns plus 2.25 periods, through a kit buffer in benches/pf_testbed.spice.

With any XSPICE device in a circuit, ngspice lowers trtol from 7 to 1 for the whole circuit. The
converter decks set ``xtrtol=7`` so that the analog part is integrated as before the tracker went
in and the long runs keep their time. The short tracker_cosim bench keeps ngspice's 1.

The co-simulated tracker draws no supply current, so the power bench leaves out the tracker's
share (0.05 mW in the plan's budget).

Closed-loop bench
-----------------

tracker_cosim (benches/tracker_cosim.sp, typed out by netlist/gen_encoder.py) is the bubble
bench's chain with the real pf_evaltime: comparator-like pairs through 2 kohm into the SR
latches, the correction cells, odd buffers, a·b̄ gates, ROM and output register. The tracker takes
CK and D0 to D4 of that register and drives DIR through a kit sg13g2_buf_1, as in the converter.
RSTN is low until 1.25 periods after the first CLK edge.

The tracker's DIR for conversion c follows the codes of conversions c-2 and c-3, because D
holds the code of c-1 only after the edge that starts conversion c. The 24 conversions rise
from 0 to 31 and fall to 2, with single bubbles (top K, a zero at K-1) on both sides of the turn:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Conversions
     - Tops (b: single bubble)
   * - 0 to 11
     - 0, 0, 3, 6, 9, 12b, 14, 16, 16, 19, 22b, 25
   * - 12 to 23
     - 28b, 31, 29, 27b, 24b, 20, 17b, 12, 12, 9, 6b, 2

Conversion 10 sees DIR held after two equal codes on the way up and conversion 22 on the way
down. Conversion 15 comes just after the turn, where DIR still says rising and the bubble must
read its top.

The post script (benches/tracker_cosim.py) finds each CLK rise and runs the tracker's rule on
RSTN and the code on D just before it, so the expected DIR comes from the codes actually read.
A conversion fails when the DIR at the encoder's buffer output differs from that rule when EVAL
rises, when DIR crosses while EVAL is high, or when its code is not what the slope rule gives: a
single bubble under top K reads K under a rising DIR and K-2 under a falling one, and a clean
code reads itself. It prints ``failures`` (the row tracker_loop, at most 0), ``conversions``,
``dir_moves_after_eval`` and ``dir_eval_margin_ns``, the least time from DIR's last crossing to
EVAL rising. A missing or unreadable record, a missing CLK edge, a record that ends early or one
in which DIR never changes stops the script with no figure. tests/test_tracker_cosim.py holds
its tests, with the tt record and a copy with DIR swapped in tests/cases/.

Results
-------

Every figure is from ``signoff sim signoff/pemroflash.toml tracker_cosim --corner CORNER``, one
run a corner, on the schematic (the bench holds no comparator slice), with tracker_delay at
0.3 ns. The least margin from DIR to EVAL is at ff_hot, where EVAL comes earliest.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 22 28

   * - Corner
     - failures
     - conversions
     - DIR to EVAL (ns)
     - wall time (one core)
   * - tt
     - 0
     - 24
     - 0.475
     - 2.6 min
   * - ss_hot
     - 0
     - 24
     - 0.620
     - 2.6 min
   * - ss_cold
     - 0
     - 24
     - 0.632
     - 2.4 min
   * - ff_hot
     - 0
     - 24
     - 0.390
     - 2.6 min

With the routed delays in place (0.6245 ns, and 0.2402 ns at ff_hot) the same bench gave 0
failures at ss_cold with 0.315 ns from DIR to EVAL and 0 failures at ff_hot with 0.449 ns
(``signoff sim signoff/pemroflash.toml tracker_cosim --corner ss_cold`` and ``--corner ff_hot``
on the merged converter, schematic). At tt, with the slow corner's 0.6245 ns, it gave 0 failures
with 0.148 ns from DIR to EVAL, the least margin of the three.

With tracker_delay at 0.1 ns (``--at tracker_delay=0.1e-9``) at ff_hot the bench still gave
0 failures, with 0.589 ns from DIR to EVAL, so a fast tracker does not disturb the capture of
the previous code. All seven bubbles read by the slope rule at every corner (12, 22, 28 and 27 under a rising DIR,
24 read as 22, 17 as 15 and 6 as 4 under a falling one).

The short ramp of the converter (``signoff sim benches/crossings.toml ramp16 --corner tt``, with
the tracker in the top level) gave 17 codes present and a worst error of 1 LSB in 183 s, the
same as before the tracker went in (doc/crossings.rst). benches/crossings.toml gives the
comparator slices no layout, so this run is on the slices' schematics. The ramp rises, so it
shows the tracker in the converter without a change of DIR. A one-off copy of that deck with a
triangle input (up over nine periods, down over nine, tt, schematic, not kept as a bench) saved
the tracker's nodes: at each of its 19 CLK edges the tracker's DIR matched the rule run on the
codes read, and it fell once, after code 31 was followed by 29. The quick look
(``signoff sim benches/sweeps.toml quick --corner tt``, 20 conversions of the sine, schematic)
ran through the tracker with its progress breakpoints in 242 s: 13 codes present, worst error
1 LSB, sampling delay 0.24 ns.
