read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
# fb/2 runs at its locked 100 MHz here, and every input toggles in 10% of the cycles of its clock
create_clock -name fb2 -period 10.0 [get_ports fb2]
set_propagated_clock [get_clocks fb2]
read_spef $::env(FLOW_SPEF)
set_power_activity -input -activity 0.1

report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "figure power_mw = %.4f" [expr {$total * 1e3}]]
