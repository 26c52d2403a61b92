# Tests of scripts/levels.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts levels.tcl]

# Five levels of one settling and four measured samples. Each level is
# mean - 2, mean + 1, mean - 1, mean + 2, after a settling sample far off.
proc level_counts {means} {
    set counts {}
    foreach mean $means {
        lappend counts 1999 [expr {$mean - 2}] [expr {$mean + 1}] [expr {$mean - 1}] [expr {$mean + 2}]
    }
    return $counts
}

proc summary {result} {
    list [dict get $result errors] [dict get $result min_step_counts] [dict get $result max_residual_counts]
}

test levels-known {rising levels, settling samples left out} -body {
    summary [levels::analyse [level_counts {-300 -150 0 150 300}]]
} -result {0 150.0 2.0}

test levels-means {means of the measured samples only} -body {
    dict get [levels::analyse [level_counts {-300 -150 0 150 300}]] means
} -result {-300.0 -150.0 0.0 150.0 300.0}

test levels-smallest-step-first {smallest step first} -body {
    summary [levels::analyse [level_counts {0 20 140 260 380}]]
} -result {0 20.0 2.0}

test levels-smallest-step-last {smallest step last} -body {
    summary [levels::analyse [level_counts {0 120 240 360 380}]]
} -result {0 20.0 2.0}

test levels-step-under-eight {a step of 7 counts is an error} -body {
    summary [levels::analyse [level_counts {0 100 107 200 300}]]
} -result {1 7.0 2.0}

test levels-step-of-eight {a step of 8 counts is not} -body {
    summary [levels::analyse [level_counts {0 100 108 200 300}]]
} -result {0 8.0 2.0}

test levels-wrong-sign {falling levels give four errors} -body {
    summary [levels::analyse [level_counts {300 150 0 -150 -300}]]
} -result {4 -150.0 2.0}

test levels-slip-first-level {a 14-count slip in the first level} -body {
    set counts [level_counts {-300 -150 0 150 300}]
    lset counts 2 [expr {[lindex $counts 2] + 14}]
    summary [levels::analyse $counts]
} -result {1 146.5 11.5}

test levels-slip-last-level {a 14-count slip in the last level} -body {
    set counts [level_counts {-300 -150 0 150 300}]
    lset counts 23 [expr {[lindex $counts 23] - 14}]
    summary [levels::analyse $counts]
} -result {1 146.5 11.5}

test levels-residual-of-six {a residual of exactly 6 counts is not an error} -body {
    summary [levels::analyse {0 -6 -6 6 6  9 94 94 106 106  0 200 200 200 200  0 300 300 300 300  0 400 400 400 400}]
} -result {0 100.0 6.0}

test levels-other-shape {three levels of two settling and two measured samples} -body {
    summary [levels::analyse {50 50 10 12  50 50 30 30  50 50 40 40} 3 2 2]
} -result {0 10.0 1.0}

test levels-command-line {figures printed} -body {
    support::run levels.tcl [support::write levels_good.txt [join [level_counts {-300 -150 0 150 300}] \n]]
} -result [list 0 "errors = 0\nmin_step_counts = 150.00\nmax_residual_counts = 2.00"]

test levels-command-line-case {counts file of the project's own cases} -body {
    support::run levels.tcl [support::case levels_slip.txt]
} -result [list 0 "errors = 1\nmin_step_counts = 146.50\nmax_residual_counts = 11.50"]

test levels-too-few {one count short} -body {
    support::run levels.tcl [support::write levels_short.txt [join [lrange [level_counts {0 100 200 300 400}] 1 end] \n]]
} -result {1 {levels: 24 counts, expected 5 levels of 5 samples (25)}}

test levels-missing-file {missing file} -body {
    support::run levels.tcl [support::path no_such.txt]
} -match glob -result {1 {levels: *no_such.txt: no such file}}

test levels-empty-file {empty file} -body {
    support::run levels.tcl [support::write levels_empty.txt "# no samples\n"]
} -match glob -result {1 {levels: *levels_empty.txt: no counts}}

test levels-garbled {a count that is not an integer} -body {
    support::run levels.tcl [support::write levels_garbled.txt "1 2 3\n4 five 6\n"]
} -match glob -result {1 {levels: *line 2: "five" is not an integer count}}

test levels-bad-shape {levels given as a word} -body {
    support::run levels.tcl [support::write levels_good.txt [join [level_counts {0 100 200 300 400}] \n]] five 1 4
} -result {1 {levels: levels "five" is not a whole number}}
