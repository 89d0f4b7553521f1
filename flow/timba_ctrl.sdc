# CLOCKS
create_clock -name ref2 -period 10.0 [get_ports ref2]
# pclk is timed at 100 MHz, the most that the datasheet will allow for the APB clock
create_clock -name pclk -period 10.0 [get_ports pclk]
# fb/2 runs at 100 MHz in lock and up to about 110 MHz during the band search, which is timed here
create_clock -name fb2 -period 9.09 [get_ports fb2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# APB, with 30% of the pclk period outside the block on either side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay 3.0 -clock pclk $apb_inputs
set_output_delay 3.0 -clock pclk $apb_outputs

# The analog controls are static levels from ref/2 flops, given the same 30% outside the block
set analog_outputs [get_ports {en vvar_fast hold cal inner band[*] trim[*] fail}]
set_output_delay 3.0 -clock ref2 $analog_outputs
# locked is a ref/2 flop masked by the pclk flag ref_lost, so it is timed from both clocks
set_output_delay 3.0 -clock ref2 [get_ports locked]
set_output_delay 3.0 -clock pclk -add_delay [get_ports locked]

# ASYNCHRONOUS INPUTS
# The analog comparators and the phase window have no clock; each enters through a two-flop synchronizer
set_false_path -from [get_ports {win_hi win_lo}] -to [get_cells {window.window_sync.meta*}]
set_false_path -from [get_ports inwin] -to [get_cells {lock_detect.window_sync.meta*}]
# presetn asserts at once and is released through a two-flop synchronizer in each domain
set_false_path -from [get_ports presetn] -to [get_cells {ref2_reset.stages* fb2_reset.stages* pclk_reset.stages*}]

# CROSSINGS
# The clocks have no phase relation, so each crossing is bounded by its data path alone and has no hold check.
# A synchronized single bit gets one period of the receiving clock.
proc crossing {delay from to} {
    set_max_delay $delay -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# Gray counts of fb/2 edges get half a ref/2 period, well inside the 9.09 ns between two codes
crossing 5.0 [get_clocks fb2] [get_cells {fb_monitor.rise_sync_inst.meta* fb_monitor.fall_sync_inst.meta*}]
# fb/2 itself is the data of the lock sample
crossing 10.0 [get_ports fb2] [get_cells {lock_detect.sample_sync.meta*}]

# Configuration request and the ref_lost notice, single toggles into ref/2
crossing 10.0 [get_clocks pclk] [get_cells {config_receive.request_sync_inst.meta* ref_lost_sync.meta*}]
# The configuration word is held in its transfer register from the request until the acknowledge, so ref/2
# captures it at least two of its periods after it was loaded
crossing 20.0 [get_clocks pclk] [get_cells {config_receive.q*}]

# STATUS and COUNT bit by bit, the event toggles, the acknowledge and the ref_lost echo into pclk
crossing 10.0 [get_clocks ref2] [get_cells {apb.status_sync_inst.meta* apb.count_sync_inst.meta* apb.toggle_sync_inst.meta*
    apb.acknowledge_sync_inst.meta* ref_monitor.acknowledge_sync_inst.meta*}]
# The heartbeat's Gray code moves every 10 ns, so its bits get half of that
crossing 5.0 [get_clocks ref2] [get_cells {ref_monitor.heartbeat_sync_inst.meta*}]
