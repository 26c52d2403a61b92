# Tests of scripts/logicpower.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts logicpower.tcl]

test logicpower-report-known {the Total line of report_power, each part in its place} -body {
    set power [logicpower::read_report [support::case power_report_ok.rpt]]
    list [dict get $power internal] [dict get $power switching] [dict get $power leakage] [dict get $power total]
} -result {1.647356e-04 1.719825e-05 4.660231e-09 1.819385e-04}

test logicpower-report-unbalanced {parts that do not add up to the total fail} -body {
    logicpower::read_report [support::case power_report_unbalanced.rpt]
} -returnCodes error -match glob -result {*do not add up*}

test logicpower-report-garbled {a report cut before its Total line fails} -body {
    logicpower::read_report [support::case power_report_garbled.rpt]
} -returnCodes error -match glob -result {*found 0}

test logicpower-report-missing {a missing report fails} -body {
    logicpower::read_report [support::case no_such.rpt]
} -returnCodes error -match glob -result {*no such file}

test logicpower-liberty {corners map onto the kit's Liberty and its supply} -body {
    set names {}
    foreach {process temp vdd} {tt 27 1.8 ss -40 1.62 ff 125 1.98 ff 125 1.62} {
        lassign [logicpower::liberty $process $temp $vdd] path volts
        lappend names [file rootname [file tail $path]] $volts
    }
    set names
} -result {sky130_fd_sc_hd__tt_025C_1v80 1.80 sky130_fd_sc_hd__ss_n40C_1v60 1.60 sky130_fd_sc_hd__ff_100C_1v95 1.95 sky130_fd_sc_hd__ff_100C_1v65 1.65}

# The kit has no fs or sf Liberty, so a mixed process takes tt at the nearest temperature
test logicpower-liberty-mixed {fs and sf take the tt Liberty nearest in temperature, cold and hot} -body {
    set names {}
    foreach {process temp} {fs -40 sf -40 fs 125 sf 125 sf 60 fs 70} {
        lappend names [file rootname [file tail [lindex [logicpower::liberty $process $temp 1.62] 0]]]
    }
    set names
} -result {sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__tt_100C_1v80 sky130_fd_sc_hd__tt_100C_1v80 sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__tt_100C_1v80}

test logicpower-liberty-supply {the nearest supply at the nearest temperature, from either side} -body {
    set names {}
    foreach vdd {1.30 1.39 1.50 1.70} {
        lappend names [file rootname [file tail [lindex [logicpower::liberty ss -40 $vdd] 0]]]
    }
    set names
} -result {sky130_fd_sc_hd__ss_n40C_1v28 sky130_fd_sc_hd__ss_n40C_1v40 sky130_fd_sc_hd__ss_n40C_1v44 sky130_fd_sc_hd__ss_n40C_1v76}

test logicpower-liberty-unknown {a process with no Liberty fails} -body {
    logicpower::liberty xf 27 1.8
} -returnCodes error -result {no sky130hd Liberty for process "xf"}

test logicpower-liberty-garbled {a temperature or supply that is not a number fails} -body {
    list [catch {logicpower::liberty tt 27C 1.8} first] $first [catch {logicpower::liberty sf 27 {}} second] $second
} -result {1 {temperature "27C" is not a number} 1 {supply "" is not a number}}

test logicpower-bad-rate {a ring rate that is not positive fails} -body {
    logicpower::current $support::root [support::path power_bad] tt 27 1.8 43e6 0
} -returnCodes error -result {ring rate "0" is not a positive number}

# The ring clocks carry most of the current, so halving both rates nearly halves it.
# One fast ring and one slow ring in both orders must give the same figure.
test logicpower-rates {the ring-rate part of the current follows the rates, and the sides are symmetric} -body {
    set full [dict get [logicpower::current $support::root [support::path power_full] tt 27 1.8 60e6 40e6] idd_logic_ua]
    set swapped [dict get [logicpower::current $support::root [support::path power_swapped] tt 27 1.8 40e6 60e6] idd_logic_ua]
    set half [dict get [logicpower::current $support::root [support::path power_half] tt 27 1.8 30e6 20e6] idd_logic_ua]
    set quarter [dict get [logicpower::current $support::root [support::path power_quarter] tt 27 1.8 15e6 10e6] idd_logic_ua]
    # The sample-clock domain draws a constant share, so the steps are compared, not the totals.
    # The RTL read 44.9, 29.7 and 20.7 uA, so a rate taken twice or half as fast leaves the window.
    set ratio [expr {($full - $half) / ($half - $quarter)}]
    list [expr {$ratio > 1.5 && $ratio < 2.3}] [expr {$full / $half > 1.2}] [expr {abs($full - $swapped) < 0.02 * $full}] \
        [expr {$full > 35 && $full < 60}]
} -result {1 1 1 1}

# Values of one port in the gate-level run's VCD, the first at the start of the
# window and one for each edge after it
proc vcd_values {path port} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set code ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 6 && [lindex $words 0] eq "\$var" && [lindex $words 4] eq $port} {
            set code [lindex $words 3]
        }
    }
    if {$code eq ""} {
        error "$path: no wire $port"
    }
    set count 0
    foreach line $lines {
        if {[string index $line 0] in {0 1} && [string range $line 1 end] eq $code} {
            incr count
        }
    }
    return $count
}

# 8 sample periods (3.906 us) hold 468.75 edges at 60 MHz and 312.5 at 40 MHz
test logicpower-clocks {the simulated ring clocks run at the rates given, P and N apart} -body {
    set vcd [support::path power_full/activity.vcd]
    list [vcd_values $vcd CKP] [vcd_values $vcd CKN]
} -result {470 313}
