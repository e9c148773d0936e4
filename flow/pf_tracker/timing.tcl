# Routed pf_tracker at the Liberty corner in LIBERTY, 5% derate

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== dir_late"
report_checks -to [get_ports DIR] -path_delay max -digits 4
puts "== dir_early"
report_checks -to [get_ports DIR] -path_delay min -digits 4
puts "== checks"
check_setup -verbose
puts "== end"
