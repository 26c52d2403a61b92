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

# Two rings' phases PH0 and PH1 (one stage on, inverted) on a time grid with
# uneven steps of about 0.2 ns, as ngspice's accepted time points are
proc ring_phases {name fp fn stop} {
    set pi [expr {acos(-1)}]
    set columns [lrepeat 5 {}]
    set count [expr {int($stop / 0.2e-9)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.2e-9 + 0.07e-9 * sin(1.7 * $i)}]
        set row [list $t]
        foreach f [list $fp $fn] start {0.3 1.1} {
            set angle [expr {2 * $pi * $f * $t + $start}]
            lappend row [expr {1.4 + 0.4 * sin($angle)}] [expr {1.4 + 0.4 * sin($angle + $pi + $pi / 7)}]
        }
        foreach value $row k {0 1 2 3 4} {
            lset columns $k end+1 $value
        }
    }
    return [wrdata::read [support::write_wrdata $name \
        {time v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)} $columns]]
}

# The bench's window: two sample periods from a quarter period after the second clock edge
set window_from [expr {100e-9 + 1.25 / 2.048e6}]
set window_to [expr {$window_from + 2 / 2.048e6}]

proc khz {result} {
    format %.2f [expr {[dict get $result fdiff_hz] / 1e3}]
}

test drift-crossings-known {rings at 43 and 42.9822 MHz differ by 17.8 kHz} -body {
    set result [drift::frequencies [ring_phases drift_fast_p.data 43e6 42.9822e6 1.7e-6] $window_from $window_to]
    list [format %.4f [expr {[dict get $result fp_hz] / 1e6}]] [khz $result]
} -result {43.0000 17.80}

test drift-crossings-sign {a slower ring P gives a negative difference} -body {
    khz [drift::frequencies [ring_phases drift_fast_n.data 42.9822e6 43e6 1.7e-6] $window_from $window_to]
} -result {-17.80}

# PH0 - PH1 rises through zero at (k - 0.0835) / 43 MHz, k = 22 to 65 in this window
test drift-crossings-cycles {whole cycles between the first and last crossing, not crossings over the window} -body {
    set table [ring_phases drift_fraction.data 43e6 43e6 1.7e-6]
    set result [drift::ring_frequency $table php0 php1 0.5e-6 1.52e-6]
    list [dict get $result cycles] [format %.4f [expr {[dict get $result frequency] / 1e6}]]
} -result {43 43.0000}

test drift-crossings-resolution {a difference of 200 Hz is read within 20 Hz} -body {
    set result [drift::frequencies [ring_phases drift_close.data 43.0002e6 43e6 1.7e-6] $window_from $window_to]
    expr {abs([dict get $result fdiff_hz] - 200.0) < 20.0}
} -result 1

test drift-counts-limit {8.127 kHz between the runs is the 2 counts of the row over 36 samples} -body {
    format %.3f [drift::expected 8.127e3 36 2.048e6]
} -result 2.000

test drift-crossings-short {a run that ended inside the window is refused} -body {
    drift::frequencies [ring_phases drift_short.data 43e6 43e6 1.5e-6] $window_from $window_to
} -returnCodes error -match glob -result {*does not cover the window*}

test drift-crossings-flat {a ring that does not run is refused} -body {
    set grid [support::grid 2e-6 1e-9]
    set high [lrepeat [llength $grid] 1.8]
    set low [lrepeat [llength $grid] 1.1]
    set table [wrdata::read [support::write_wrdata drift_flat.data {time php0 php1 phn0 phn1} \
        [list $grid $high $high $high $low]]]
    drift::ring_frequency $table php0 php1 $window_from $window_to
} -returnCodes error -match glob -result {*php0 - php1 is flat in the window}

test drift-crossings-few {two crossings give one cycle, too few} -body {
    drift::ring_frequency [ring_phases drift_slow.data 2.1e6 2.1e6 1.7e-6] php0 php1 $window_from $window_to
} -returnCodes error -match glob -result {*2 rising crossings of php0 - php1*at least 3 needed}

test drift-crossings-window {an empty window} -body {
    drift::frequencies [ring_phases drift_window.data 43e6 43e6 1.7e-6] 1e-6 1e-6
} -returnCodes error -result {window from 1e-6 to 1e-6 is empty}

test drift-crossings-window-garbled {a window end that is not a number} -body {
    drift::frequencies [ring_phases drift_window.data 43e6 43e6 1.7e-6] 1e-6 2us
} -returnCodes error -result {window end "2us" is not a number}

test drift-crossings-no-column {phases without PHN1} -body {
    drift::ring_frequency [wrdata::read [support::case drift_phases_no_phn1.txt]] phn0 phn1 0 3e-9
} -returnCodes error -match glob -result {*no vector named phn1}

test drift-crossings-garbled {a field with a comma} -body {
    drift::frequencies [wrdata::read [support::case drift_phases_garbled.txt]] 0 3e-9
} -returnCodes error -match glob -result {*"1,80000000e+00" is not a number}

test drift-crossings-no-file {missing phases} -body {
    drift::frequencies [wrdata::read [support::case no_such_phases.txt]] 0 3e-9
} -returnCodes error -match glob -result {*no such file}
