* pf_tracker: the slope tracker's RTL (rtl/pf_tracker.sv) in Icarus, co-simulated through d_cosim
* Hand-written. make cosim compiles build/cosim/pf_tracker.vvp, which decks reach through $ROOT.

* CLK to DIR of the routed tracker, pin to pin at half the supply
* The flow gives 0.6245 ns at the slow Liberty corner and 0.2402 ns at the fast one, with the 5%
* derate (tracker_flow). The fast value serves the 1.32 V corner, and the slow one every other,
* tt included, since a late DIR is the hazard.
.param tracker_delay={vdd > 1.25 ? 0.2402n : 0.6245n}

.subckt pf_tracker CLK RSTN D0 D1 D2 D3 D4 DIR VDD VSS

* pins to logic
* The input bridges add 1 ps and the output edge 60 ps, so the co-simulation's own delay is
* what is left of tracker_delay at half the output edge.
atrackin [CLK RSTN D4 D3 D2 D1 D0] [clk_d rstn_d d4_d d3_d d2_d d1_d d0_d] pf_tracker_in
.model pf_tracker_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* RTL, one input and one output vector in rtl/pf_tracker_cosim.sv's order
atrack [clk_d rstn_d d4_d d3_d d2_d d1_d d0_d] [dir_d] pf_tracker_rtl
.model pf_tracker_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pf_tracker.vvp"] delay={tracker_delay-31p}

* logic to pin
atrackout [dir_d] [DIR] pf_tracker_out
.model pf_tracker_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* pin loads: seven flip-flops and their clock buffer on CLK, a flip-flop and a comparator on each D
ccktrack CLK VSS 10f
cd0track D0 VSS 3f
cd1track D1 VSS 3f
cd2track D2 VSS 3f
cd3track D3 VSS 3f
cd4track D4 VSS 3f
.ends
