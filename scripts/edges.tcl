# Edge count and frequency of one waveform column of an ngspice wrdata file

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::edges {
    namespace export count
}

# An edge is counted when the column passes the high threshold after it was last
# below the low one, or the reverse, and it is timed at its midpoint crossing.
# Thresholds default to 40% and 60% of the column's range in the window, because
# ring phases swing between VDD - Vring and VDD.
proc ::edges::count {table name args} {
    set options [dict create -from {} -to {} -low {} -high {} -edges rising]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option \"$key\", expected -from, -to, -low, -high or -edges"
        }
        dict set options $key $value
    }
    foreach key {-from -to -low -high} {
        set value [dict get $options $key]
        if {$value ne "" && ![string is double -strict $value]} {
            error "$key \"$value\" is not a number"
        }
    }
    set mode [dict get $options -edges]
    if {$mode ni {rising both}} {
        error "-edges \"$mode\" must be rising or both"
    }

    set time [lindex [dict get $table columns] 0]
    set values [wrdata::column $table $name]
    set from [dict get $options -from]
    set to [dict get $options -to]
    if {$from eq ""} {
        set from [lindex $time 0]
    }
    if {$to eq ""} {
        set to [lindex $time end]
    }
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }

    # Rows inside the window
    set first -1
    set last -1
    for {set i 0} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t >= $from && $t <= $to} {
            if {$first < 0} {
                set first $i
            }
            set last $i
        }
    }
    if {$first < 0 || $last - $first < 2} {
        error "[dict get $table path]: fewer than three rows between $from and $to"
    }

    # Thresholds
    set low [dict get $options -low]
    set high [dict get $options -high]
    if {$low eq "" || $high eq ""} {
        set window [lrange $values $first $last]
        set bottom [tcl::mathfunc::min {*}$window]
        set top [tcl::mathfunc::max {*}$window]
        if {$low eq ""} {
            set low [expr {$bottom + 0.4 * ($top - $bottom)}]
        }
        if {$high eq ""} {
            set high [expr {$bottom + 0.6 * ($top - $bottom)}]
        }
    }
    if {$high <= $low} {
        error "high threshold $high is not above low threshold $low"
    }
    set middle [expr {($low + $high) / 2.0}]

    # Edges with hysteresis
    set state unknown
    set crossed {}
    set times {}
    for {set i $first} {$i <= $last} {incr i} {
        set v [lindex $values $i]
        if {$i > $first} {
            set previous [lindex $values [expr {$i - 1}]]
            if {($previous < $middle) != ($v < $middle)} {
                set crossed [wrdata::crossing $time $values $i $middle]
            }
        }
        if {$v >= $high && $state ne "high"} {
            if {$state eq "low"} {
                lappend times $crossed
            }
            set state high
        } elseif {$v <= $low && $state ne "low"} {
            if {$state eq "high" && $mode eq "both"} {
                lappend times $crossed
            }
            set state low
        }
    }

    # Frequency between the first and last edges
    set edges [llength $times]
    set frequency 0.0
    if {$edges >= 2} {
        set span [expr {[lindex $times end] - [lindex $times 0]}]
        set per_cycle [expr {$mode eq "both" ? 2.0 : 1.0}]
        set frequency [expr {($edges - 1) / ($per_cycle * $span)}]
    }
    return [dict create edges $edges frequency $frequency times $times low $low high $high]
}

# Command line: edges.tcl WRDATA COLUMN ?options? ?-name NAME?
# prints edges = N and NAME = the frequency in MHz (f0_mhz unless named)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] % 2 != 0} {
        puts stderr "usage: tclsh edges.tcl WRDATA COLUMN ?-from T? ?-to T? ?-low V? ?-high V? ?-edges rising|both? ?-name NAME?"
        exit 2
    }
    set options [lrange $::argv 2 end]
    set figure f0_mhz
    if {[dict exists $options -name]} {
        set figure [dict get $options -name]
        dict unset options -name
    }
    if {[catch {
        set result [edges::count [wrdata::read [lindex $::argv 0]] [lindex $::argv 1] {*}$options]
        if {[dict get $result edges] < 2} {
            error "fewer than two edges of [lindex $::argv 1], so no frequency"
        }
    } message]} {
        puts stderr "edges: $message"
        exit 1
    }
    puts "edges = [dict get $result edges]"
    puts [format "%s = %.4f" $figure [expr {[dict get $result frequency] * 1e-6}]]
}
