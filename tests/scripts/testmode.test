# Tests of scripts/testmode.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts testmode.tcl]

# Full-swing square wave at 1.8 V with 0.2 ns edges, from its rising edge times and high time
proc square {grid rises high} {
    set corners {0 0.0}
    foreach t $rises {
        lappend corners $t 0.0 [expr {$t + 0.2e-9}] 1.8 [expr {$t + $high}] 1.8 [expr {$t + $high + 0.2e-9}] 0.0
    }
    lappend corners 1 0.0
    return [support::pwl $grid $corners]
}

proc series {first period count} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $period}]
    }
    return $times
}

# SO bits, each driven 1 ns after an SCLK rising edge and held to the next one
proc scan_wave {grid clock bits} {
    set corners {0 0.0}
    set level 0.0
    foreach t $clock bit $bits {
        if {$t eq "" || $bit eq ""} {
            break
        }
        set next [expr {$bit ? 1.8 : 0.0}]
        lappend corners [expr {$t + 1e-9}] $level [expr {$t + 1.2e-9}] $next
        set level $next
    }
    lappend corners 1 $level
    return [support::pwl $grid $corners]
}

proc word {value} {
    set bits {}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}

# CLKS every 100 ns from 100 ns and TEST rising at 150 ns, so the window runs from the
# edge at 500 ns to the one at 6900 ns. CKP rises at 7 + 30k ns (213 edges inside) and
# CKN at 11 + 47k ns (136). Their falling edges give 214 and 137, and a window one CLKS
# edge late gives 214 for CKP. SCLK rises every 10 ns from 7005 ns, and SO holds two
# low bits, the start bit and the scan. Crossings fall 0.25 ns after each edge starts,
# halfway between two rows of the 0.5 ns grid.
proc make_case {name args} {
    set options [dict merge {-p 213 -n 136 -lead {0 0} -test {150e-9} -high 1e-5 -clocks 70
        -sclk 40 -so {} -drop {} -ckp 7e-9} $args]
    set grid [support::grid 7.45e-6 0.5e-9]
    set bits [concat [dict get $options -lead] 1 [word [dict get $options -p]] [word [dict get $options -n]] 0 0]
    set clock [series 7005e-9 10e-9 [dict get $options -sclk]]
    set columns [list $grid \
        [square $grid [series 100e-9 100e-9 [dict get $options -clocks]] 50e-9] \
        [square $grid $clock 5e-9] \
        [scan_wave $grid $clock $bits] \
        [square $grid [dict get $options -test] [dict get $options -high]] \
        [square $grid [series [dict get $options -ckp] 30e-9 248] 15e-9] \
        [square $grid [series 11e-9 47e-9 158] 23.5e-9]]
    set names {time v(clks) v(sclk) v(so) v(test) v(ckp) v(ckn)}
    set so [dict get $options -so]
    if {$so ne ""} {
        lset columns 3 [lrepeat [llength $grid] $so]
    }
    foreach drop [dict get $options -drop] {
        set i [lsearch -exact $names $drop]
        set names [lreplace $names $i $i]
        set columns [lreplace $columns $i $i]
    }
    return [support::write_wrdata $name $names $columns]
}

proc figures {result} {
    lmap name {scanned_p edges_p scanned_n edges_n count_error} {dict get $result $name}
}

set good [make_case testmode_good.data]
set table [wrdata::read $good]

test testmode-window {window opens on the fourth CLKS edge after TEST and spans 64} -body {
    lmap t [testmode::window $table 1.8] {format %.2f [expr {$t * 1e9}]}
} -result {500.25 6900.25}

test testmode-scan {start bit, then P and N, MSB first} -body {
    testmode::scan $table 1.8
} -result {213 136}

test testmode-agree {scan and rising edges agree} -body {
    figures [testmode::analyse $table 1.8]
} -result {213 213 136 136 0}

test testmode-worst-p {P off by 2 and N by 1, worst is 2} -body {
    figures [testmode::analyse [wrdata::read [make_case testmode_p.data -p 215 -n 135]] 1.8]
} -result {215 213 135 136 2}

test testmode-worst-n {P off by 1 and N by 3, worst is 3} -body {
    figures [testmode::analyse [wrdata::read [make_case testmode_n.data -p 212 -n 139]] 1.8]
} -result {212 213 139 136 3}

test testmode-inverted-clock {CKP inverted, so its rising edges sit where the falling ones were} -body {
    figures [testmode::analyse [wrdata::read [make_case testmode_inverted.data -ckp 22e-9]] 1.8]
} -result {213 214 136 136 1}

test testmode-one-low-bit {a single low bit before the start bit is enough} -body {
    testmode::scan [wrdata::read [make_case testmode_lead.data -lead 0]] 1.8
} -result {213 136}

test testmode-command-line {figures printed} -body {
    support::run testmode.tcl $good 1.8
} -result [list 0 "window_from_us = 0.500250\nwindow_to_us = 6.900250\nscanned_p = 213\nedges_p = 213\nscanned_n = 136\nedges_n = 136\ncount_error = 0"]

test testmode-no-start {SO stuck low} -body {
    support::run testmode.tcl [make_case testmode_low.data -so 0.0] 1.8
} -result {1 {testmode: no start bit on SO in 39 SCLK periods}}

test testmode-stuck-high {SO stuck high} -body {
    support::run testmode.tcl [make_case testmode_high.data -so 1.8] 1.8
} -result {1 {testmode: SO is high from the first SCLK period, so the start bit cannot be told apart}}

test testmode-undefined-so {SO halfway between the rails} -body {
    support::run testmode.tcl [make_case testmode_half.data -so 0.9] 1.8
} -match glob -result {1 {testmode: SO is 0.9 V at *, neither low nor high}}

test testmode-short-scan {SCLK stops 26 bits after the start bit} -body {
    support::run testmode.tcl [make_case testmode_short.data -sclk 30] 1.8
} -result {1 {testmode: scan ends 26 bits after the start bit, the counts need 32}}

test testmode-late-scan {start bit too late for 32 bits} -body {
    support::run testmode.tcl [make_case testmode_late.data -lead [lrepeat 10 0]] 1.8
} -result {1 {testmode: scan ends 28 bits after the start bit, the counts need 32}}

test testmode-no-test {TEST never rises} -body {
    support::run testmode.tcl [make_case testmode_notest.data -test {}] 1.8
} -result {1 {testmode: TEST rose 0 times, expected once}}

test testmode-twice {TEST rises twice} -body {
    support::run testmode.tcl [make_case testmode_twice.data -test {150e-9 7.3e-6} -high 3e-6] 1.8
} -result {1 {testmode: TEST rose 2 times, expected once}}

test testmode-open-window {CLKS stops before the window closes} -body {
    support::run testmode.tcl [make_case testmode_open.data -clocks 60] 1.8
} -result {1 {testmode: only 59 CLKS rising edges after TEST, the window needs 68}}

test testmode-missing-column {CKN not saved} -body {
    support::run testmode.tcl [make_case testmode_nockn.data -drop v(ckn)] 1.8
} -match glob -result {1 {testmode: *testmode_nockn.data: no vector named CKN}}

test testmode-missing-file {missing file} -body {
    support::run testmode.tcl [support::path no_such.data] 1.8
} -match glob -result {1 {testmode: *no_such.data: no such file}}

test testmode-garbled {text where a number belongs} -body {
    support::run testmode.tcl [support::write testmode_garbled.data " time v(clks)\n 0 0\n 1e-9 high\n"] 1.8
} -match glob -result {1 {testmode: *line 3: "high" is not a number}}

test testmode-bad-supply {supply not a number} -body {
    support::run testmode.tcl $good 1.8V
} -result {1 {testmode: supply "1.8V" is not a positive number}}

test testmode-usage {supply missing} -body {
    support::run testmode.tcl $good
} -result {2 {usage: tclsh testmode.tcl WRDATA VDD}}
