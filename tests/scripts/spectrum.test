# Tests of scripts/spectrum.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts spectrum.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# 1/f, white and 1/f^2 densities on decade points from 10 Hz to 100 kHz
set decades {10 100 1000 10000 100000}
set pink [lmap f $decades {expr {1.0 / $f}}]
set white [lrepeat 5 1e-12]
set red [lmap f $decades {expr {1.0 / ($f * $f)}}]

test spectrum-blocks {two appended blocks, in order} -body {
    set blocks [spectrum::blocks [support::case spectrum_blocks.txt]]
    list [llength $blocks] [lindex $blocks 0 0] [lindex $blocks 0 1 0] [lindex $blocks 1 1 2]
} -result {2 {1.0000000000e+01 1.0000000000e+02 1.0000000000e+03} 2.0000000000e-11 3.0000000000e-12}

test spectrum-blocks-grids {blocks over other frequencies are refused} -body {
    spectrum::blocks [support::case spectrum_grids.txt]
} -returnCodes error -match glob -result {*block 2 has other frequencies than block 1}

test spectrum-blocks-garbled {a value that is not a number} -body {
    spectrum::blocks [support::write spectrum_garbled.txt " frequency onoise_spectrum\n 10 1e-12\n 100 nan?\n"]
} -returnCodes error -match glob -result {*line 3: "nan?" is not a number}

test spectrum-blocks-no-header {numbers on the first line} -body {
    spectrum::blocks [support::write spectrum_bare.txt " 10 1e-12\n 100 1e-12\n"]
} -returnCodes error -match glob -result {*the first line holds numbers*}

test spectrum-blocks-empty {an empty file} -body {
    spectrum::blocks [support::write spectrum_empty.txt ""]
} -returnCodes error -match glob -result {*no noise blocks}

test spectrum-blocks-missing {a missing file} -body {
    spectrum::blocks [support::path no_such_spectrum.txt]
} -returnCodes error -match glob -result {*no such file}

test spectrum-at-power-law {1/f between decades} -body {
    format %.6f [expr {[spectrum::at $decades $pink 30] * 30}]
} -result {1.000000}

test spectrum-at-outside {no extrapolation} -body {
    spectrum::at $decades $pink 5
} -returnCodes error -result {frequency 5 lies outside 10 to 100000}

test spectrum-integrate-white {white over 20 Hz to 20 kHz} -body {
    near [spectrum::integrate $decades $white 20 20000] [expr {1e-12 * 19980}]
} -result 1

test spectrum-integrate-pink {1/f gives ln(1000) over three decades} -body {
    near [spectrum::integrate $decades $pink 20 20000] [expr {log(1000)}]
} -result 1

test spectrum-integrate-red {1/f^2 gives 1/f1 - 1/f2} -body {
    near [spectrum::integrate $decades $red 20 20000] [expr {1.0 / 20 - 1.0 / 20000}]
} -result 1

test spectrum-integrate-order {an empty band} -body {
    spectrum::integrate $decades $white 20000 20
} -returnCodes error -result {band from 20000 to 20 is empty}

test spectrum-falling-frequencies {frequencies out of order} -body {
    spectrum::integrate {10 100 50} {1 1 1} 20 40
} -returnCodes error -result {frequencies must be positive and rising, 50 follows 100}

test spectrum-zero-density {a density of zero has no logarithm} -body {
    spectrum::integrate {10 100} {1 0} 20 40
} -returnCodes error -result {density 0 at 100 Hz is not positive}

test spectrum-phase-noise {S_f of 2e-8 Hz^2/Hz at 1 MHz is -200 dBc/Hz} -body {
    format %.3f [spectrum::phase_noise_dbc 2e-8 1e6]
} -result {-200.000}

test spectrum-phase-noise-offset {the same density 10 dB lower at a 3.16 times larger offset} -body {
    format %.3f [expr {[spectrum::phase_noise_dbc 4.0 1e4] - [spectrum::phase_noise_dbc 4.0 [expr {1e4 * sqrt(10)}]]}]
} -result {10.000}

test spectrum-phase-noise-negative {no phase noise from a negative density} -body {
    spectrum::phase_noise_dbc -1 1e6
} -returnCodes error -match glob -result {phase noise needs a positive density*}

test spectrum-referred {two rings of 1 Hz^2/Hz white through 1 MHz/V over 20 Hz to 20 kHz} -body {
    format %.4f [expr {1e6 * [spectrum::referred_rms $decades [lrepeat 5 1.0] 1e6 2 20 20000]}]
} -result {199.9000}

test spectrum-referred-gain {a gain of zero} -body {
    spectrum::referred_rms $decades $white 0 2 20 20000
} -returnCodes error -result {gain "0" or count "2" unusable}
