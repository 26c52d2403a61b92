# Output counts of the channel logic from an ngspice wrdata file

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::counts {
    namespace export from_table from_wrdata load samples window
}

# One count for each CLKS rising edge with VALID high. The bits are read at
# read_fraction of the CLKS period after the edge, with thresholds at vdd/2.
# OUT changes just after the rising edge, so the middle of the period is safe.
proc ::counts::from_table {table vdd {read_fraction 0.5}} {
    set result {}
    foreach sample [samples $table $vdd $read_fraction] {
        lassign $sample edge valid count
        if {$valid} {
            lappend result $count
        }
    }
    if {[llength $result] == 0} {
        error "[dict get $table path]: VALID is never high at a read point"
    }
    return $result
}

# Every CLKS rising edge whose read point lies in the data, in order, as
# {edge_time valid count}, so that a bench can pick samples by edge number
proc ::counts::samples {table vdd {read_fraction 0.5}} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply voltage \"$vdd\" is not a positive number"
    }
    if {![string is double -strict $read_fraction] || $read_fraction <= 0 || $read_fraction >= 1} {
        error "read point \"$read_fraction\" is not a fraction of the period between 0 and 1"
    }

    set time [lindex [dict get $table columns] 0]
    set clks [wrdata::column $table CLKS]
    set valid [wrdata::column $table VALID]
    set bits {}
    for {set k 0} {$k < 12} {incr k} {
        lappend bits [wrdata::column $table OUT$k]
    }
    set threshold [expr {$vdd / 2.0}]

    # Rising edges of CLKS
    set edges {}
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $clks [expr {$i - 1}]] < $threshold && [lindex $clks $i] >= $threshold} {
            lappend edges [wrdata::crossing $time $clks $i $threshold]
        }
    }
    if {[llength $edges] < 2} {
        error "[dict get $table path]: CLKS has fewer than two rising edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]

    # Bits in the middle of each period
    set result {}
    set end_time [lindex $time end]
    foreach edge $edges {
        set t [expr {$edge + $read_fraction * $period}]
        if {$t > $end_time} {
            break
        }
        set count 0
        for {set k 0} {$k < 12} {incr k} {
            if {[wrdata::value_at $time [lindex $bits $k] $t] >= $threshold} {
                incr count [expr {1 << $k}]
            }
        }
        if {$count >= 2048} {
            incr count -4096
        }
        lappend result [list $edge [expr {[wrdata::value_at $time $valid $t] >= $threshold}] $count]
    }
    return $result
}

proc ::counts::from_wrdata {path vdd {read_fraction 0.5}} {
    return [from_table [wrdata::read $path] $vdd $read_fraction]
}

# Counts of `number` consecutive sample clocks from edge `first` on, out of
# the list that samples returns; every one of them must be valid
proc ::counts::window {samples first number} {
    if {[llength $samples] < $first + $number} {
        error "[llength $samples] sample clocks, [expr {$first + $number}] needed"
    }
    set result {}
    set edge $first
    foreach sample [lrange $samples $first [expr {$first + $number - 1}]] {
        lassign $sample time valid count
        if {!$valid} {
            error "VALID is low at sample clock $edge"
        }
        lappend result $count
        incr edge
    }
    return $result
}

# A file of counts as this script prints them, integers separated by white
# space, with lines starting with # ignored
proc ::counts::load {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string match {#*} [string trimleft $line]]} {
            continue
        }
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is entier -strict $field]} {
                error "$path: line $line_number: \"$field\" is not an integer count"
            }
            lappend result $field
        }
    }
    if {[llength $result] == 0} {
        error "$path: no counts"
    }
    return $result
}

# Command line: counts.tcl WRDATA VDD, one count a line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh counts.tcl WRDATA VDD"
        exit 2
    }
    if {[catch {counts::from_wrdata {*}$::argv} result]} {
        puts stderr "counts: $result"
        exit 1
    }
    foreach count $result {
        puts $count
    }
}
