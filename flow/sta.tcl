# ===========================================================================
# sta.tcl: routed encoder at one corner with a 5 % derate
# ===========================================================================
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design encoder
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3
