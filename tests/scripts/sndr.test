# Tests of scripts/sndr.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts sndr.tcl]

# 8192 samples at 128 kHz have the bins of the model bench, 15.625 Hz, so the
# band runs from bin 2 (31.25 Hz) to bin 1280 (20 kHz) and 1 kHz is bin 64.
set count 8192
set fs 128000.0

# Sum of sines, each {bin amplitude phase}, plus a constant
proc record {tones {offset 0.0}} {
    global count
    set pi 3.14159265358979323846
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

proc figures {tones {offset 3.5}} {
    global fs
    set result [sndr::analyse [record $tones $offset] $fs 1000 20 20e3]
    format "sndr %.3f snr %.3f thd %.3f amplitude %.4f mean %.3f" [dict get $result sndr_db] \
        [dict get $result snr_db] [dict get $result thd_db] [dict get $result amplitude] [dict get $result mean]
}

# Tone of amplitude 10 (power 50), harmonics 2 and 3 at 0.1 and 0.05
# (power 0.00625 together), noise tones at 0.2 and 0.1 (power 0.025), on an
# offset of 3.5: SNR 33.010 dB, THD -39.031 dB, SNDR 32.041 dB. One more tone
# of 0.2 adds 0.02 to the noise or to the distortion.
set base {{64 10 0.3} {128 0.1 1.0} {192 0.05 2.0} {1000 0.2 0.5} {2 0.1 0.1}}

test sndr-known {tone, two harmonics and two noise tones, with an offset} -body {
    figures $base
} -result {sndr 32.041 snr 33.010 thd -39.031 amplitude 10.0000 mean 3.500}

test sndr-band-upper {a tone at 20 kHz is in the band, one bin above it is not} -body {
    list [figures [concat $base {{1280 0.2 0}}]] [figures [concat $base {{1281 5.0 0}}]]
} -result {{sndr 29.893 snr 30.458 thd -39.031 amplitude 10.0000 mean 3.500} {sndr 32.041 snr 33.010 thd -39.031 amplitude 10.0000 mean 3.500}}

test sndr-band-lower {15.625 Hz lies below the band} -body {
    figures [concat $base {{1 5.0 0}}]
} -result {sndr 32.041 snr 33.010 thd -39.031 amplitude 10.0000 mean 3.500}

test sndr-harmonic-ten {the tenth harmonic is noise, the ninth distortion} -body {
    list [figures [concat $base {{640 0.2 0}}]] [figures [concat $base {{576 0.2 0}}]]
} -result {{sndr 29.893 snr 30.458 thd -39.031 amplitude 10.0000 mean 3.500} {sndr 29.893 snr 33.010 thd -32.798 amplitude 10.0000 mean 3.500}}

test sndr-double-noise {doubling the noise power costs 3.01 dB of SNR} -body {
    figures {{64 10 0.3} {128 0.1 1.0} {192 0.05 2.0} {1000 0.2 0.5} {2 0.1 0.1} {700 0.22360680 0}}
} -result {sndr 29.488 snr 30.000 thd -39.031 amplitude 10.0000 mean 3.500}

test sndr-not-coherent {a tone between bins} -body {
    sndr::analyse [record {{64 1 0} {100 0.1 0}}] $fs 1010 20 20e3
} -returnCodes error -match glob -result {tone at 1010 Hz is not on a bin*}

test sndr-length {a record that is not a power of two} -body {
    sndr::analyse [lrange [record {{64 1 0} {100 0.1 0}}] 0 end-1] $fs 1000 20 20e3
} -returnCodes error -result {8191 samples, expected a power of two of 16 or more}

test sndr-tone-outside {a tone outside the band} -body {
    sndr::analyse [record {{64 1 0} {100 0.1 0}}] $fs 1000 2000 20e3
} -returnCodes error -match glob -result {tone at 1000 Hz lies outside the band*}

test sndr-read {one value a line} -body {
    sndr::read [support::write sndr_ok.txt "3\n-4\n\n12\n"]
} -result {3 -4 12}

test sndr-read-garbled {a line that is not a number} -body {
    sndr::read [support::case sndr_garbled.txt]
} -returnCodes error -match glob -result {*line 3: "x17" is not a number}

test sndr-read-empty {an empty file} -body {
    sndr::read [support::write sndr_empty.txt "\n"]
} -returnCodes error -match glob -result {*no samples}

test sndr-read-missing {a missing file} -body {
    sndr::read [support::path no_such_output.txt]
} -returnCodes error -match glob -result {*no such file}

# Crossings of a ring whose period is 10 ns for 50 ns, then 20 ns
set crossings {1e-9 11e-9 21e-9 31e-9 41e-9 51e-9 71e-9 91e-9 111e-9}

test sndr-frequency-whole {a window of whole cycles at 100 MHz} -body {
    format %.6g [sndr::mean_frequency $crossings 11e-9 41e-9]
} -result 1e+08

test sndr-frequency-fraction {3.5 cycles at 10 ns and 2 cycles at 20 ns in 75 ns} -body {
    format %.6g [sndr::mean_frequency $crossings 16e-9 91e-9]
} -result 7.33333e+07

test sndr-frequency-order {a window given backwards} -body {
    sndr::mean_frequency $crossings 41e-9 11e-9
} -returnCodes error -result {window from 41e-9 to 11e-9 is empty}

test sndr-frequency-short {crossings that end inside the window} -body {
    sndr::mean_frequency $crossings 11e-9 120e-9
} -returnCodes error -match glob -result {crossings do not span*}

# Five levels with 100 counts at full scale, so each count is 1%
set fractions {-0.8 -0.4 0 0.4 0.8}
set reference {-80 -40 0 40 80}

test sndr-level-error {the worst of two differences, found in either order} -body {
    list [sndr::level_error $fractions {-80.5 -40 0 42 80} $reference] \
        [sndr::level_error $fractions {-82 -40 0 40.5 80} $reference]
} -result {{2.0 100.0} {2.0 100.0}}

test sndr-level-error-sign {a model below the reference counts as much as one above} -body {
    lindex [sndr::level_error $fractions {-80 -40 -3 40 80} $reference] 0
} -result 3.0

test sndr-level-error-falling {a reference that falls over the levels} -body {
    sndr::level_error $fractions $reference {80 40 0 -40 -80}
} -returnCodes error -result {the reference does not rise over the levels}

test sndr-level-error-short {a level without its model mean} -body {
    sndr::level_error $fractions {-80 -40 0 40} $reference
} -returnCodes error -match glob -result {need one model and one reference mean*}

test sndr-level-error-garbled {a mean that is not a number} -body {
    sndr::level_error $fractions {-80 -40 0 40 x} $reference
} -returnCodes error -result {"x" is not a number}

# Ring points of model/curves.tcl: frequency and slope between the two points around a current
source [file join $support::root model curves.tcl]
set ring_points {40e-6 30e6 60e-6 40e6 100e-6 50e6}

test curves-at {between the second and third point, and on the first} -body {
    lmap value [concat [curves::at $ring_points 80e-6] [curves::at $ring_points 40e-6]] {format %.6g $value}
} -result {4.5e+07 2.5e+11 3e+07 5e+11}

test curves-at-outside {a current past the last point} -body {
    curves::at $ring_points 101e-6
} -returnCodes error -result {current 101e-6 A lies outside the ring points}

test curves-at-falling {a frequency that falls with current} -body {
    curves::at {40e-6 30e6 60e-6 20e6} 50e-6
} -returnCodes error -result {ring frequency does not rise with current near 50e-6 A}

tcltest::cleanupTests
