# Tests of scripts/drift.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts drift.tcl]

test drift-expected {91 kHz over 36 samples at 2.048 MHz is 22.4 counts} -body {
    format %.3f [drift::expected 91e3 36 2.048e6]
} -result 22.395

test drift-expected-sign {a slower ring P gives negative counts} -body {
    format %.3f [drift::expected -18.2e3 36 2.048e6]
} -result -4.479

test drift-compare {sum, expected sum and error of a window} -body {
    set counts [lrepeat 18 1]
    lappend counts {*}[lrepeat 18 0]
    lassign [drift::compare $counts 18.2e3 2.048e6] sum expected error
    list $sum [format %.3f $expected] [format %.3f $error]
} -result {18 4.479 13.521}

test drift-compare-order {the error is counted minus expected, not the reverse} -body {
    lassign [drift::compare {0 0 0 0} 146.29e3 2.048e6] sum expected error
    format %.2f $error
} -result -4.00

test drift-compare-empty {an empty window is refused} -body {
    drift::compare {} 1e3 2.048e6
} -returnCodes error -result {no counts in the window}

test drift-compare-garbled {a count that is not an integer} -body {
    drift::compare {1 2 x} 1e3 2.048e6
} -returnCodes error -result {count "x" is not an integer}

test drift-expected-garbled {a frequency that is not a number} -body {
    drift::expected 18k 36 2.048e6
} -returnCodes error -result {frequency difference "18k" is not a number}

test drift-figures {both levels read, with their signs} -body {
    set values [drift::figures [support::case drift_ref.log] {fdiff_hz_0 fdiff_hz_1 fp_hz_1}]
    list [dict get $values fdiff_hz_0] [dict get $values fdiff_hz_1] [dict get $values fp_hz_1]
} -result {1.820000e+04 -9.100000e+04 5.004600e+07}

test drift-figures-missing-name {a level that the log lacks} -body {
    drift::figures [support::case drift_ref.log] {fdiff_hz_2}
} -returnCodes error -match glob -result {*expected one line of fdiff_hz_2, found 0}

test drift-figures-twice {a name printed twice is refused} -body {
    drift::figures [support::case drift_twice.log] {fdiff_hz_0}
} -returnCodes error -match glob -result {*found 2}

test drift-figures-garbled {a value with a unit glued on} -body {
    drift::figures [support::case drift_garbled.log] {fdiff_hz_0}
} -returnCodes error -match glob -result {*"1.8e4kHz" is not a number}

test drift-figures-no-file {a missing log} -body {
    drift::figures [support::case no_such.log] {fdiff_hz_0}
} -returnCodes error -match glob -result {*no such file}
