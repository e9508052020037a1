read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design control
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup:"
report_worst_slack -max -digits 4
puts "hold:"
report_worst_slack -min -digits 4
