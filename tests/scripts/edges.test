# Tests of scripts/edges.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts edges.tcl]

# Ring phase from 1.0 to 1.8 V at 50 MHz with 0.5 ns edges, rising at 5 ns + k 20 ns.
# With a bump, the phase rings up to 1.45 V for 2 ns after every falling edge.
proc phase_wave {name {bump 0}} {
    set grid [support::grid 205e-9 0.1e-9]
    set corners {0 1.0}
    for {set k 0} {$k < 10} {incr k} {
        set rise [expr {5e-9 + $k * 20e-9}]
        set fall [expr {$rise + 10e-9}]
        lappend corners $rise 1.0 [expr {$rise + 0.5e-9}] 1.8 $fall 1.8 [expr {$fall + 0.5e-9}] 1.0
        if {$bump} {
            lappend corners [expr {$fall + 2e-9}] 1.0 [expr {$fall + 3e-9}] 1.45 [expr {$fall + 4e-9}] 1.0
        }
    }
    lappend corners 205e-9 1.0
    return [support::write_wrdata $name {time v(ph0) v(ph1)} \
        [list $grid [support::pwl $grid $corners] [lrepeat [llength $grid] 1.8]]]
}

proc summary {result} {
    list [dict get $result edges] [format %.3f [expr {[dict get $result frequency] * 1e-6}]]
}

set wave [phase_wave edges_phase.data]
set table [wrdata::read $wave]

test edges-rising {ten rising edges at 50 MHz} -body {
    summary [edges::count $table PH0]
} -result {10 50.000}

test edges-both {twenty edges, still 50 MHz} -body {
    summary [edges::count $table PH0 -edges both]
} -result {20 50.000}

test edges-timing {edges timed at the midpoint crossing} -body {
    lmap t [lrange [dict get [edges::count $table PH0] times] 0 1] {format %.3f [expr {$t * 1e9}]}
} -result {5.250 25.250}

test edges-window {window from 50 to 130 ns starts high} -body {
    summary [edges::count $table PH0 -from 50e-9 -to 130e-9]
} -result {4 50.000}

test edges-hysteresis {a bump below the high threshold is not an edge} -body {
    summary [edges::count [wrdata::read [phase_wave edges_bump.data 1]] PH0 -low 1.3 -high 1.5]
} -result {10 50.000}

test edges-thresholds {a bump above the high threshold is} -body {
    dict get [edges::count [wrdata::read [support::path edges_bump.data]] PH0 -low 1.2 -high 1.4] edges
} -result {20}

test edges-sine {37 MHz sine starting on a rising crossing, which is not counted} -body {
    set grid [support::grid 1e-6 0.05e-9]
    set values [lmap t $grid {expr {1.4 + 0.4 * sin(2 * acos(-1) * 37e6 * $t)}}]
    set result [edges::count [wrdata::read [support::write_wrdata edges_sine.data {time ph3} [list $grid $values]]] ph3]
    summary $result
} -result {36 37.000}

test edges-command-line {figures printed} -body {
    support::run edges.tcl $wave PH0
} -result [list 0 "edges = 10\nf0_mhz = 50.0000"]

test edges-command-line-name {frequency under another name} -body {
    support::run edges.tcl $wave PH0 -edges both -name ck_mhz
} -result [list 0 "edges = 20\nck_mhz = 50.0000"]

test edges-flat {a flat column has no frequency} -body {
    support::run edges.tcl $wave PH1 -low 1.2 -high 1.4
} -result {1 {edges: fewer than two edges of PH1, so no frequency}}

test edges-missing-column {column not saved} -body {
    support::run edges.tcl $wave PH2
} -match glob -result {1 {edges: *edges_phase.data: no vector named PH2}}

test edges-bad-option {unknown option} -body {
    support::run edges.tcl $wave PH0 -threshold 1.4
} -result {1 {edges: unknown option "-threshold", expected -from, -to, -low, -high or -edges}}

test edges-empty-window {window that ends before it starts} -body {
    support::run edges.tcl $wave PH0 -from 100e-9 -to 50e-9
} -result {1 {edges: window from 100e-9 to 50e-9 is empty}}

test edges-swapped-thresholds {low threshold above the high one} -body {
    support::run edges.tcl $wave PH0 -low 1.5 -high 1.3
} -result {1 {edges: high threshold 1.3 is not above low threshold 1.5}}

test edges-missing-file {missing file} -body {
    support::run edges.tcl [support::path no_such.data] PH0
} -match glob -result {1 {edges: *no_such.data: no such file}}

test edges-garbled {text where a number belongs} -body {
    support::run edges.tcl [support::write edges_garbled.data " time v(ph0)\n 0 1.0\n 1e-9 high\n 2e-9 1.0\n"] PH0
} -match glob -result {1 {edges: *line 3: "high" is not a number}}

test edges-empty-file {empty file} -body {
    support::run edges.tcl [support::write edges_empty.data ""] PH0
} -match glob -result {1 {edges: *edges_empty.data: empty file}}

test edges-header-only {names but no rows} -body {
    support::run edges.tcl [support::write edges_header.data " time v(ph0)\n"] PH0
} -match glob -result {1 {edges: *edges_header.data: header but fewer than two rows of data}}
