# Test-mode window, scan-out and ring clock edges from the testmode deck's wrdata file

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval ::testmode {
    namespace export rising window scan analyse

    # The window opens on the fourth CLKS rising edge after TEST rises and closes
    # 64 edges later. The scan holds a start bit, then count P and count N.
    variable open_edge 4
    variable window_clocks 64
    variable count_bits 16
}

# Rising edges of a full-swing logic column, timed at half the supply
proc ::testmode::rising {table name vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set result [edges::count $table $name -low [expr {0.3 * $vdd}] -high [expr {0.7 * $vdd}]]
    return [dict get $result times]
}

# Window as {from to}: TEST must rise exactly once and be followed by enough CLKS edges
proc ::testmode::window {table vdd} {
    variable open_edge
    variable window_clocks
    set test_edges [rising $table TEST $vdd]
    if {[llength $test_edges] != 1} {
        error "TEST rose [llength $test_edges] times, expected once"
    }
    set test_time [lindex $test_edges 0]

    set after {}
    foreach t [rising $table CLKS $vdd] {
        if {$t > $test_time} {
            lappend after $t
        }
    }
    set last [expr {$open_edge + $window_clocks - 1}]
    if {[llength $after] <= $last} {
        error "only [llength $after] CLKS rising edges after TEST, the window needs [expr {$last + 1}]"
    }
    return [list [lindex $after [expr {$open_edge - 1}]] [lindex $after $last]]
}

# Scanned counts as {p n}. SO is read halfway between SCLK rising edges. It must be
# low before the start bit, and a level between 30% and 70% of the supply is refused.
proc ::testmode::scan {table vdd} {
    variable count_bits
    set clock [rising $table SCLK $vdd]
    set time [lindex [dict get $table columns] 0]
    set values [wrdata::column $table SO]

    set bits {}
    for {set i 1} {$i < [llength $clock]} {incr i} {
        set t [expr {([lindex $clock [expr {$i - 1}]] + [lindex $clock $i]) / 2.0}]
        set v [wrdata::value_at $time $values $t]
        if {$v > 0.3 * $vdd && $v < 0.7 * $vdd} {
            error [format "SO is %.3g V at %.6g s, neither low nor high" $v $t]
        }
        lappend bits [expr {$v >= 0.5 * $vdd}]
    }

    set start [lsearch -exact $bits 1]
    if {$start < 0} {
        error "no start bit on SO in [llength $bits] SCLK periods"
    }
    if {$start == 0} {
        error "SO is high from the first SCLK period, so the start bit cannot be told apart"
    }
    set payload [lrange $bits [expr {$start + 1}] [expr {$start + 2 * $count_bits}]]
    if {[llength $payload] < 2 * $count_bits} {
        error "scan ends [llength $payload] bits after the start bit, the counts need [expr {2 * $count_bits}]"
    }

    set counts {}
    foreach first [list 0 $count_bits] {
        set value 0
        foreach bit [lrange $payload $first [expr {$first + $count_bits - 1}]] {
            set value [expr {2 * $value + $bit}]
        }
        lappend counts $value
    }
    return $counts
}

# Scanned counts against each ring clock's rising edges in the window, and the worst error
proc ::testmode::analyse {table vdd} {
    lassign [window $table $vdd] from to
    lassign [scan $table $vdd] scanned_p scanned_n
    set result [dict create window_from $from window_to $to scanned_p $scanned_p scanned_n $scanned_n]

    set worst 0
    foreach side {p n} scanned [list $scanned_p $scanned_n] {
        set counted 0
        foreach t [rising $table CK[string toupper $side] $vdd] {
            if {$t > $from && $t <= $to} {
                incr counted
            }
        }
        set error [expr {abs($scanned - $counted)}]
        dict set result edges_$side $counted
        dict set result error_$side $error
        if {$error > $worst} {
            set worst $error
        }
    }
    dict set result count_error $worst
    return $result
}

proc ::testmode::lines {result} {
    set text [format "window_from_us = %.6f\nwindow_to_us = %.6f" \
        [expr {[dict get $result window_from] * 1e6}] [expr {[dict get $result window_to] * 1e6}]]
    foreach name {scanned_p edges_p scanned_n edges_n count_error} {
        append text "\n$name = [dict get $result $name]"
    }
    return $text
}

# Command line: testmode.tcl WRDATA VDD
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh testmode.tcl WRDATA VDD"
        exit 2
    }
    if {[catch {
        set result [testmode::analyse [wrdata::read [lindex $::argv 0]] [lindex $::argv 1]]
    } message]} {
        puts stderr "testmode: $message"
        exit 1
    }
    puts [testmode::lines $result]
}
