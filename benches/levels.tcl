# levels post: counts by sample clock, level errors and run cost

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts levels runstats} {
    source [file join $root scripts $script.tcl]
}

# The read after CLKS edge k holds the interval from edge k-2 to edge k-1.
# Level 0 settles over edges 2 to 3, so its five samples are read at edges 4 to 8.
set first_read 4
set level_count 5
set settling 1
set measured 4

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set table [wrdata::read [file join $folder levels.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set counts [counts::window $samples $first_read [expr {$level_count * ($settling + $measured)}]]
    set result [levels::analyse $counts $level_count $settling $measured]
    set clocks [expr {[lindex [dict get $table columns] 0 end] * 2.048e6}]
    set cost [runstats::figures [file join $folder run.log] $clocks]
} message]} {
    puts stderr "levels: $message"
    exit 1
}

puts "counts by level: $counts"
puts "level means: [dict get $result means]"
foreach name {errors min_step_counts max_residual_counts} {
    puts "$name = [dict get $result $name]"
}
foreach {name value} $cost {
    puts [format "%s = %.4g" $name $value]
}
