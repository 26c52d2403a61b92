# ramp post: moving-sum monotonicity of the counts and run cost

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts ramp runstats} {
    source [file join $root scripts $script.tcl]
}

# The ramp runs from edge 3 to edge 103, read at edges 5 to 104.
set first_read 5
set ramp_samples 100

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set table [wrdata::read [file join $folder ramp.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set counts [counts::window $samples $first_read $ramp_samples]
    set result [ramp::analyse $counts]
    set clocks [expr {[lindex [dict get $table columns] 0 end] * 2.048e6}]
    set cost [runstats::figures [file join $folder run.log] $clocks]
} message]} {
    puts stderr "ramp: $message"
    exit 1
}

puts "counts: $counts"
foreach name {non_rising k_samples} {
    puts "$name = [dict get $result $name]"
}
foreach {name value} $cost {
    puts [format "%s = %.4g" $name $value]
}
