# Tests of scripts/counts.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts counts.tcl]

# Channel waveform
# Each sample's code is driven only from 1/4 to 3/4 of its CLKS period and its
# complement elsewhere, so reading at the wrong point or edge gives other counts.
proc channel_wave {name codes first_valid vdd {prefix ""} {clks_name CLKS}} {
    set period [expr {1e-6 / 2.048}]
    set edge 1e-9
    set samples [llength $codes]
    set stop [expr {($samples + 0.2) * $period}]
    set grid [support::grid $stop [expr {$period / 64}]]

    set clks_corners {0 0}
    set valid_corners {0 0}
    set bit_corners [lrepeat 12 {0 0}]
    for {set n 0} {$n < $samples} {incr n} {
        set rise [expr {($n + 0.1) * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend clks_corners $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0

        set valid [expr {$n >= $first_valid ? $vdd : 0}]
        lappend valid_corners [expr {$rise + 0.05 * $period}] [lindex $valid_corners end] \
            [expr {$rise + 0.05 * $period + $edge}] $valid

        set code [expr {[lindex $codes $n] & 0xfff}]
        set open [expr {$rise + 0.25 * $period}]
        set close [expr {$rise + 0.75 * $period}]
        for {set k 0} {$k < 12} {incr k} {
            set level [expr {($code >> $k) & 1 ? $vdd : 0}]
            set other [expr {$vdd - $level}]
            set corners [lindex $bit_corners $k]
            lappend corners $open [lindex $corners end] [expr {$open + $edge}] $level \
                $close $level [expr {$close + $edge}] $other
            lset bit_corners $k $corners
        }
    }
    lappend clks_corners $stop 0
    lappend valid_corners $stop [lindex $valid_corners end]

    set names [list time v(${prefix}$clks_name) v(${prefix}VALID)]
    set columns [list $grid [support::pwl $grid $clks_corners] [support::pwl $grid $valid_corners]]
    for {set k 0} {$k < 12} {incr k} {
        set corners [lindex $bit_corners $k]
        lappend corners $stop [lindex $corners end]
        lappend names v(${prefix}OUT$k)
        lappend columns [support::pwl $grid $corners]
    }
    return [support::write_wrdata $name $names $columns]
}

set codes {999 -999 5 -1 -2048 2047 -700 0 37}
set good [channel_wave counts_good.data $codes 2 1.8]

test counts-known-codes {signed codes read in mid-period, VALID low samples skipped} -body {
    counts::from_wrdata $good 1.8
} -result {5 -1 -2048 2047 -700 0 37}

test counts-read-early {reading just after the rising edge gives the complement of the code before} -body {
    lrange [counts::from_wrdata $good 1.8 0.1] 0 2
} -result {998 -6 0}

test counts-other-supply {thresholds follow the supply} -body {
    counts::from_wrdata [channel_wave counts_low_supply.data $codes 0 1.62] 1.62
} -result {999 -999 5 -1 -2048 2047 -700 0 37}

test counts-threshold-half-supply {0.85 V levels read as high at 1.62 V} -body {
    counts::from_wrdata [channel_wave counts_low_levels.data $codes 2 0.85] 1.62
} -result {5 -1 -2048 2047 -700 0 37}

test counts-threshold-above-levels {0.85 V levels never reach half of 1.8 V} -body {
    counts::from_wrdata [support::path counts_low_levels.data] 1.8
} -returnCodes error -match glob -result {*CLKS has fewer than two rising edges}

test counts-instance-path {vectors inside an instance are found} -body {
    counts::from_wrdata [channel_wave counts_instance.data $codes 2 1.8 xlogic.] 1.8
} -result {5 -1 -2048 2047 -700 0 37}

test counts-command-line {one count a line} -body {
    support::run counts.tcl $good 1.8
} -result [list 0 [join {5 -1 -2048 2047 -700 0 37} \n]]

test counts-missing-file {missing file} -body {
    support::run counts.tcl [support::path no_such.data] 1.8
} -match glob -result {1 {counts: *no_such.data: no such file}}

test counts-empty-file {empty file} -body {
    support::run counts.tcl [support::write counts_empty.data ""] 1.8
} -match glob -result {1 {counts: *empty file}}

test counts-garbled-number {a field that is not a number} -body {
    set channel [open $good r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [string map {e-0 x-0} [lindex $lines 40]]
    support::run counts.tcl [support::write counts_garbled.data [join $lines \n]] 1.8
} -match glob -result {1 {counts: *line 41: * is not a number}}

test counts-short-row {a row cut short} -body {
    set channel [open $good r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 12 [lrange [lindex $lines 12] 0 5]
    support::run counts.tcl [support::write counts_short.data [join $lines \n]] 1.8
} -match glob -result {1 {counts: *line 13 has 6 fields, the header names 15}}

test counts-no-header {numbers where the names belong} -body {
    set channel [open $good r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    support::run counts.tcl [support::write counts_no_header.data [join $lines \n]] 1.8
} -match glob -result {1 {counts: *set wr_vecnames*}}

test counts-missing-vector {VALID not saved} -body {
    set channel [open $good r]
    set text [read $channel]
    close $channel
    support::run counts.tcl [support::write counts_no_valid.data [string map {v(VALID) v(READY)} $text]] 1.8
} -match glob -result {1 {counts: *no vector named VALID}}

test counts-never-valid {VALID never high} -body {
    support::run counts.tcl [channel_wave counts_never_valid.data $codes 99 1.8] 1.8
} -match glob -result {1 {counts: *VALID is never high*}}

test counts-bad-supply {supply that is not a number} -body {
    support::run counts.tcl $good 1.8V
} -match glob -result {1 {counts: supply voltage "1.8V" is not a positive number}}

test counts-arguments {wrong number of arguments} -body {
    support::run counts.tcl $good
} -match glob -result {2 {usage: *}}

test counts-samples-by-edge {every edge in order, with its VALID flag and code, and edges one period apart} -body {
    set result {}
    set last ""
    foreach sample [counts::samples [wrdata::read $good] 1.8] {
        lassign $sample edge valid count
        if {$last ne ""} {
            lappend result [format %.1f [expr {($edge - $last) * 2.048e6}]]
        }
        set last $edge
        lappend result $valid $count
    }
    set result
} -result {0 999 1.0 0 -999 1.0 1 5 1.0 1 -1 1.0 1 -2048 1.0 1 2047 1.0 1 -700 1.0 1 0 1.0 1 37}


test counts-window {a window of valid samples, by edge number} -body {
    counts::window {{0 0 5} {1 1 7} {2 1 -3} {3 1 9}} 1 2
} -result {7 -3}

test counts-window-invalid {a sample with VALID low inside the window} -body {
    counts::window {{0 1 5} {1 0 7} {2 1 -3}} 0 3
} -returnCodes error -result {VALID is low at sample clock 1}

test counts-window-short {fewer sample clocks than the window needs} -body {
    counts::window {{0 1 5} {1 1 7}} 1 2
} -returnCodes error -result {2 sample clocks, 3 needed}
