read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# wires scaled to the corner, then extracted afresh
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(CORNER_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "result setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "result hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_capacitance [sta::max_capacitance_violation_count]"
puts "result max_fanout [sta::max_fanout_violation_count]"
puts "result antenna_nets [check_antennas]"
