read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)

# SIZE
# Fillers are left out of the cell count and area
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts [format "figure cells = %d" $cells]
puts [format "figure cell_area_um2 = %.1f" $cell_area]
puts [format "figure core_area_um2 = %.1f" $core_area]
