# slowclock post: level errors of the slow-clock deck, and run cost

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts levels runstats figures} {
    source [file join $root scripts $script.tcl]
}

# As in the levels bench, the read after CLKS edge k holds the interval from
# edge k-2 to edge k-1. The deck steps its input just after edge 4, so the two
# levels are read at edges 3 to 5 and 6 to 8, each with one settling sample.
set first_read 3
set level_count 2
set settling 1
set measured 2

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set log [file join $folder run.log]
    figures::check $log
    set table [wrdata::read [file join $folder slowclock.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set counts [counts::window $samples $first_read [expr {$level_count * ($settling + $measured)}]]
    set result [levels::analyse $counts $level_count $settling $measured]
    set clocks [expr {[lindex [dict get $table columns] 0 end] * 2.048e6}]
    set cost [runstats::figures $log $clocks]
    lassign [runstats::read $log] timepoints seconds
} message]} {
    puts stderr "slowclock: $message"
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
puts [format "cpu_min = %.4g" [expr {$seconds / 60.0}]]
