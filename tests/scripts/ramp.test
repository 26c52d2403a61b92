# Tests of scripts/ramp.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts ramp.tcl]

# Ramp of n samples rising by slope a sample, plus a repeating error pattern
proc ramp_counts {n start slope pattern} {
    set counts {}
    for {set i 0} {$i < $n} {incr i} {
        lappend counts [expr {$start + $slope * $i + [lindex $pattern [expr {$i % [llength $pattern]}]]}]
    }
    return $counts
}

proc summary {result} {
    list [dict get $result non_rising] [dict get $result k_samples]
}

test ramp-steep {13 counts a sample rises at K = 1} -body {
    summary [ramp::analyse [ramp_counts 100 -650 13 {0 2 -2}]]
} -result {0 1}

test ramp-shaped-error {2 counts a sample with a 3-sample error pattern needs K = 3} -body {
    summary [ramp::analyse [ramp_counts 100 -100 2 {0 3 -3}]]
} -result {0 3}

test ramp-mean-over-steps {the mean step divides by the n - K steps of the sum} -body {
    summary [ramp::analyse [ramp_counts 10 0 3 {0}]]
} -result {0 2}

test ramp-dip {a sample 20 counts low stops one step of the 3-sample sum} -body {
    set counts [ramp_counts 100 -100 2 {0 3 -3}]
    lset counts 50 [expr {[lindex $counts 50] - 20}]
    summary [ramp::analyse $counts]
} -result {1 3}

test ramp-slip {a sample one ring cycle low on a steep ramp} -body {
    set counts [ramp_counts 100 -650 13 {0 2 -2}]
    lset counts 32 [expr {[lindex $counts 32] - 14}]
    summary [ramp::analyse $counts]
} -result {1 1}

test ramp-flat-step {a repeated count does not rise} -body {
    summary [ramp::analyse {0 10 20 20 30 40}]
} -result {1 1}

test ramp-falling {a falling ramp has no K} -body {
    ramp::analyse [ramp_counts 100 650 -13 {0}]
} -returnCodes error -result {no moving sum of the 100 counts rises by more than 5 counts a step on average (best -13.00)}

test ramp-command-line {figures printed} -body {
    support::run ramp.tcl [support::write ramp_good.txt [join [ramp_counts 100 -100 2 {0 3 -3}] \n]]
} -result [list 0 "non_rising = 0\nk_samples = 3"]

test ramp-command-line-falling {a falling ramp fails} -body {
    support::run ramp.tcl [support::write ramp_falling.txt [join [ramp_counts 100 650 -13 {0}] " "]]
} -match glob -result {1 {ramp: no moving sum*}}

test ramp-too-short {two counts} -body {
    support::run ramp.tcl [support::write ramp_short.txt "1 2\n"]
} -result {1 {ramp: 2 counts, a ramp needs at least three}}

test ramp-missing-file {missing file} -body {
    support::run ramp.tcl [support::path no_such.txt]
} -match glob -result {1 {ramp: *no_such.txt: no such file}}

test ramp-empty-file {empty file} -body {
    support::run ramp.tcl [support::write ramp_empty.txt ""]
} -match glob -result {1 {ramp: *ramp_empty.txt: no counts}}

test ramp-garbled {a count with a decimal point} -body {
    support::run ramp.tcl [support::write ramp_garbled.txt "1 2 3.5 4\n"]
} -match glob -result {1 {ramp: *line 1: "3.5" is not an integer count}}
