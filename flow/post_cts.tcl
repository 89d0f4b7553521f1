# Timing repair after the tree, with the constraints read again against the built tree
set ::clock_tree_built 1
read_sdc $::env(TIMBA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
