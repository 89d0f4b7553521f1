# One Liberty alone, so that no other corner mixes in
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "figure setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "figure hold_slack_ns = %.3f" [sta::worst_slack -min]]
