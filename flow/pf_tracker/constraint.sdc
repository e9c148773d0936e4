# pf_tracker constraints, ns and pF

current_design pf_tracker

# CK from the clock generator, 250 MHz
set clk_period 4.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

# Code from the output register
# D leaves the macro's sg13g2_dfrbp_1 0.35 ns after CK at the slow corner and 0.14 ns at the fast
# one (15 fF load), so we allow 0.45 ns late and 0.1 ns early.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {D[*]}]
set_input_delay -clock CLK -max 0.45 [get_ports {D[*]}]
set_input_delay -clock CLK -min 0.1 [get_ports {D[*]}]

# Reset, released by a synchroniser on the same clock
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports RSTN]
set_input_delay -clock CLK -max 1.0 [get_ports RSTN]
set_input_delay -clock CLK -min 0.1 [get_ports RSTN]

# Slope flag to the encoder
# DIR must reach the encoder's sg13g2_buf_4 by 0.7 ns after CK. The earliest EVAL, about 1 ns
# after CK, comes at the fast corner, where the buffer, the correction cells and the a.b-bar gates
# take well under 0.3 ns; at the slow corner EVAL waits for the slowest comparator. The load is
# that buffer's input and about 10 fF of wire.
set_load 0.015 [get_ports DIR]
set_output_delay -clock CLK -max [expr {$clk_period - 0.7}] [get_ports DIR]
set_output_delay -clock CLK -min 0.0 [get_ports DIR]
