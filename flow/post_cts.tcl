# delay buffers of the ring clocks' latency balance
set delay_buffers [get_cells -quiet delaybuf_*]
puts "post_cts: removing [llength $delay_buffers] delay buffers"
if {[llength $delay_buffers] > 0} {
    remove_buffers {*}[lmap cell $delay_buffers {get_full_name $cell}]
    estimate_parasitics -placement
    repair_timing_helper
    detailed_placement
}
