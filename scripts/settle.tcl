# Settling and oscillation start times of saved waveforms

namespace eval ::settle {
    namespace export band_entry oscillation_start latest
}

# Earliest time after which every sample lies within tolerance (a fraction)
# of target. A waveform whose last sample is outside never settled.
proc ::settle::band_entry {time values target tolerance} {
    if {![string is double -strict $target] || $target == 0} {
        error "target \"$target\" is not a non-zero number"
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
        error "tolerance \"$tolerance\" is not a fraction between 0 and 1"
    }
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "time and values need the same length, two samples at least"
    }
    set band [expr {abs($target) * $tolerance}]
    set last_out -1
    for {set i 0} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i] - $target) > $band} {
            set last_out $i
        }
    }
    if {$last_out == [llength $values] - 1} {
        error "never settles within [expr {100.0 * $tolerance}]% of $target (last value [lindex $values end])"
    }
    if {$last_out < 0} {
        return [lindex $time 0]
    }

    # Interpolated entry into the band after the last sample outside it
    set t0 [lindex $time $last_out]
    set t1 [lindex $time [expr {$last_out + 1}]]
    set v0 [lindex $values $last_out]
    set v1 [lindex $values [expr {$last_out + 1}]]
    set edge [expr {$v0 > $target ? $target + $band : $target - $band}]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# Time of the first rising zero crossing of a differential ring signal from
# which the ring runs on to the end: no gap between crossings longer than
# three times the median gap of the run, and the last crossing no older than
# that before the end. Fewer than min_cycles crossings is no oscillation.
proc ::settle::oscillation_start {time values {min_cycles 10}} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "time and values need the same length, two samples at least"
    }
    set crossings {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            lappend crossings [expr {$t0 + ($t1 - $t0) * (0.0 - $v0) / ($v1 - $v0)}]
        }
    }
    if {[llength $crossings] < $min_cycles} {
        error "[llength $crossings] rising crossings, no oscillation (at least $min_cycles needed)"
    }

    set gaps {}
    for {set i 1} {$i < [llength $crossings]} {incr i} {
        lappend gaps [expr {[lindex $crossings $i] - [lindex $crossings [expr {$i - 1}]]}]
    }
    set sorted [lsort -real $gaps]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    set limit [expr {3.0 * $median}]
    if {[lindex $time end] - [lindex $crossings end] > $limit} {
        error "the oscillation stops at [lindex $crossings end] s"
    }

    # Walk back from the end to the first crossing of the unbroken run
    set start [expr {[llength $crossings] - 1}]
    while {$start > 0 && [lindex $gaps [expr {$start - 1}]] <= $limit} {
        incr start -1
    }
    if {[llength $crossings] - $start < $min_cycles} {
        error "the last unbroken run has [expr {[llength $crossings] - $start}] cycles, fewer than $min_cycles"
    }
    return [lindex $crossings $start]
}

# The latest of named times, as {name time}
proc ::settle::latest {named} {
    if {[llength $named] < 2 || [llength $named] % 2} {
        error "latest needs name and time pairs"
    }
    set worst ""
    foreach {name value} $named {
        if {![string is double -strict $value]} {
            error "time of $name \"$value\" is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}
