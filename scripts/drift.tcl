# Rings' frequency difference from interpolated phase crossings, and its worth in counts

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval ::drift {
    namespace export expected compare figures ring_frequency frequencies
}

# Counts that a frequency difference adds up to over a window of sample
# clocks, at 14 phase states a ring cycle
proc ::drift::expected {fdiff_hz samples fs_hz} {
    foreach {name value} [list "frequency difference" $fdiff_hz "window" $samples "sample rate" $fs_hz] {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$samples < 1 || $fs_hz <= 0} {
        error "a window of $samples samples at $fs_hz Hz is empty"
    }
    return [expr {14.0 * $fdiff_hz * $samples / $fs_hz}]
}

# Sum of a window of counts against the expected sum, as {sum expected error}
proc ::drift::compare {counts fdiff_hz fs_hz} {
    if {[llength $counts] == 0} {
        error "no counts in the window"
    }
    set sum 0
    foreach count $counts {
        if {![string is entier -strict $count]} {
            error "count \"$count\" is not an integer"
        }
        incr sum $count
    }
    set expected [expected $fdiff_hz [llength $counts] $fs_hz]
    return [list $sum $expected [expr {$sum - $expected}]]
}

# "name = value" lines of an ngspice log, for the names asked
proc ::drift::figures {path names} {
    return [figures::values $path $names]
}

# Frequency of one ring from the rising zero crossings of PLUS - MINUS between
# from and to: whole cycles between the first and last crossing over the time
# between them, each crossing interpolated between time points. The data must
# cover the whole window, so a run that stopped early is refused.
proc ::drift::ring_frequency {table plus minus from to} {
    foreach {name value} [list "window start" $from "window end" $to] {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }
    set path [dict get $table path]
    set time [lindex [dict get $table columns] 0]
    set high_side [wrdata::column $table $plus]
    set low_side [wrdata::column $table $minus]
    if {[lindex $time 0] > $from || [lindex $time end] < $to} {
        error "$path: data from [lindex $time 0] to [lindex $time end] does not cover the window from $from to $to"
    }

    # Differential phase and its peak in the window
    set difference {}
    set peak 0.0
    foreach t $time a $high_side b $low_side {
        set value [expr {$a - $b}]
        lappend difference $value
        if {$t >= $from && $t <= $to} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    if {$peak <= 0.0} {
        error "$path: $plus - $minus is flat in the window"
    }

    # Crossings through zero, armed at a fifth of the peak on either side
    set derived [dict create path $path names [list time difference] columns [list $time $difference]]
    set result [edges::count $derived difference -from $from -to $to \
        -low [expr {-0.2 * $peak}] -high [expr {0.2 * $peak}] -edges rising]
    set times [dict get $result times]
    if {[llength $times] < 3} {
        error "$path: [llength $times] rising crossings of $plus - $minus between $from and $to, at least 3 needed"
    }
    set cycles [expr {[llength $times] - 1}]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    return [dict create frequency [expr {$cycles / $span}] cycles $cycles \
        first [lindex $times 0] last [lindex $times end]]
}

# Both rings of one run, as fp_hz, fn_hz, fdiff_hz = fp - fn and their cycles
proc ::drift::frequencies {table from to} {
    set p [ring_frequency $table php0 php1 $from $to]
    set n [ring_frequency $table phn0 phn1 $from $to]
    set fp [dict get $p frequency]
    set fn [dict get $n frequency]
    return [dict create fp_hz $fp fn_hz $fn fdiff_hz [expr {$fp - $fn}] \
        cycles_p [dict get $p cycles] cycles_n [dict get $n cycles]]
}
