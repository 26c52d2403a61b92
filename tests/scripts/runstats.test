# Tests of scripts/runstats.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts runstats.tcl]

test runstats-known {3 ms a timepoint, 4 s a sample over 30 samples} -body {
    lassign [runstats::figures [support::case runstats_ok.log] 30.125] - ms - s
    list [format %.4f $ms] [format %.4f $s]
} -result {3.0125 4.0000}

test runstats-order {timepoints and time are not swapped} -body {
    runstats::read [support::case runstats_ok.log]
} -result {40000 120.5}

test runstats-two-runs {a log of two transients is refused} -body {
    runstats::read [support::case runstats_twice.log]
} -returnCodes error -match glob -result {*found 2 and 2}

test runstats-garbled {a count that is not a number} -body {
    runstats::read [support::case runstats_garbled.log]
} -returnCodes error -match glob -result {*"many" is not a positive whole number}

test runstats-missing {missing log} -body {
    runstats::read [support::case no_such.log]
} -returnCodes error -match glob -result {*no such file}

test runstats-no-stats {a log without rusage lines} -body {
    runstats::read [support::case levels_slip.txt]
} -returnCodes error -match glob -result {*found 0 and 0}

test runstats-bad-samples {sample clocks must be positive} -body {
    runstats::figures [support::case runstats_ok.log] 0
} -returnCodes error -result {sample clocks "0" is not a positive number}
