# Tests of scripts/linearity.tcl and of the ring-point helpers in model/curves.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts linearity.tcl]

# y = x - 2 x^3 at nine inputs over plus and minus 0.5. A tone of 0.5 gives a
# fundamental of 0.5 - 1.5 * 0.125 = 0.3125 and a third harmonic of 0.0625,
# so HD3 = 20 log10(0.2) = -13.979 dB.
proc points {function {xs {-0.5 -0.375 -0.25 -0.125 0 0.125 0.25 0.375 0.5}}} {
    set ys {}
    foreach x $xs {
        lappend ys [expr $function]
    }
    return [list $xs $ys]
}

proc figures {fit amplitude} {
    set result [linearity::harmonics $fit $amplitude]
    format "fundamental %.6f hd3 %.3f thd %.3f" [dict get $result fundamental] \
        [dict get $result hd3_db] [dict get $result thd_db]
}

test linearity-cubic {a cubic through nine points, fitted exactly} -body {
    lassign [points {$x - 2 * $x ** 3}] xs ys
    set fit [linearity::fit $xs $ys 3]
    list [figures $fit 0.5] [format %.2e [dict get $fit worst]]
} -result {{fundamental 0.312500 hd3 -13.979 thd -13.979} 0.00e+00}

test linearity-amplitude {half the amplitude: 0.0078125 against 0.2265625, HD3 -29.248 dB} -body {
    lassign [points {$x - 2 * $x ** 3}] xs ys
    figures [linearity::fit $xs $ys 5] 0.25
} -result {fundamental 0.226563 hd3 -29.248 thd -29.248}

test linearity-sign {a cubic that expands gives the same HD3 and a larger fundamental} -body {
    lassign [points {$x + 2 * $x ** 3}] xs ys
    figures [linearity::fit $xs $ys 3] 0.5
} -result {fundamental 0.687500 hd3 -20.828 thd -20.828}

test linearity-even {a square term of 0.0625 at twice the tone goes into THD, not HD3} -body {
    lassign [points {$x - 2 * $x ** 3 + 0.5 * $x ** 2}] xs ys
    figures [linearity::fit $xs $ys 3] 0.5
} -result {fundamental 0.312500 hd3 -13.979 thd -10.969}

test linearity-offset {an offset and a gain change nothing in dB} -body {
    lassign [points {7 + 3 * ($x - 2 * $x ** 3)}] xs ys
    figures [linearity::fit $xs $ys 4] 0.5
} -result {fundamental 0.937500 hd3 -13.979 thd -13.979}

test linearity-residual {one point off by 0.01: rms and worst of the residuals} -body {
    lassign [points {$x - 2 * $x ** 3 + ($x == 0.25 ? 0.01 : 0.0)}] xs ys
    set fit [linearity::fit $xs $ys 3]
    format "rms %.5f worst %.5f" [dict get $fit rms] [dict get $fit worst]
} -result {rms 0.00264 worst 0.00628}

test linearity-residual-order {the worst residual, wherever the point lies} -body {
    lassign [points {$x - 2 * $x ** 3 + ($x == -0.375 ? 0.01 : 0.0)}] xs ys
    set first [dict get [linearity::fit $xs $ys 3] worst]
    lassign [points {$x - 2 * $x ** 3 + ($x == 0.375 ? 0.01 : 0.0)}] xs ys
    set second [dict get [linearity::fit $xs $ys 3] worst]
    list [format %.5f $first] [format %.5f $second]
} -result {0.00672 0.00672}

test linearity-evaluate {the fit between its points} -body {
    lassign [points {$x - 2 * $x ** 3}] xs ys
    format %.6f [linearity::evaluate [linearity::fit $xs $ys 3] 0.3]
} -result 0.246000

test linearity-range {a tone beyond the fitted points} -body {
    lassign [points {$x}] xs ys
    linearity::harmonics [linearity::fit $xs $ys 1] 0.6
} -returnCodes error -match glob -result {a tone of 0.6 leaves the fitted range*}

test linearity-linear {a straight line has no distortion to report} -body {
    lassign [points {2 * $x}] xs ys
    linearity::harmonics [linearity::fit $xs $ys 1] 0.5
} -returnCodes error -result {no distortion in the period}

test linearity-period {a period of 16 samples of a sine and its third harmonic at 0.1} -body {
    set values [lmap x [linearity::tone 1.0 16] {expr {$x - 0.4 * $x ** 3}}]
    set result [linearity::period_harmonics $values 7]
    format "fundamental %.4f hd3 %.3f" [dict get $result fundamental] [dict get $result hd3_db]
} -result {fundamental 0.7000 hd3 -16.902}

test linearity-period-short {eight samples cannot resolve the fifth harmonic} -body {
    linearity::period_harmonics [linearity::tone 1.0 8] 5
} -returnCodes error -result {8 samples a period cannot resolve harmonic 5}

test linearity-few {four points cannot fix a quartic} -body {
    linearity::fit {0 1 2 3} {0 1 8 27} 4
} -returnCodes error -result {4 points cannot fix a polynomial of degree 4}

test linearity-garbled {a value that is not a number} -body {
    linearity::fit {0 1 2 3 4} {0 1 x 27 64} 3
} -returnCodes error -result {y "x" is not a number}

test linearity-lengths {more inputs than values} -body {
    linearity::fit {0 1 2 3 4} {0 1 8 27} 3
} -returnCodes error -result {5 inputs for 4 values}

test linearity-twice {one input twice} -body {
    linearity::fit {0 1 1 3 4} {0 1 1 27 64} 3
} -returnCodes error -result {an input appears twice}

# Ring points: time average of a waveform and the ring voltage between points
source [file join $support::root model curves.tcl]

test curves-mean {a ramp from 0 to 1 over 0 to 1 s, averaged over 0.25 to 0.75 s} -body {
    format %.6f [curves::mean {0 0.5 1} {0 0.5 1} 0.25 0.75]
} -result 0.500000

test curves-mean-step {a step at 0.6 s of a square wave between 1 and 3, averaged over 0.5 to 1 s} -body {
    format %.6f [curves::mean {0 0.6 0.6 1} {1 1 3 3} 0.5 1]
} -result 2.600000

test curves-mean-outside {a window past the end of the data} -body {
    curves::mean {0 0.5 1} {0 0.5 1} 0.5 1.5
} -returnCodes error -match glob -result {the waveform does not cover*}

set ring_points [dict create table {80e-6 40e6 100e-6 45e6 120e-6 50e6} vring {1.00 1.04 1.10}]

test curves-ring-voltage {ring voltage halfway between the second and third point, and on the first} -body {
    list [format %.4f [curves::ring_voltage $ring_points 110e-6]] [format %.4f [curves::ring_voltage $ring_points 80e-6]]
} -result {1.0700 1.0000}

test curves-ring-voltage-outside {a current below the first point} -body {
    curves::ring_voltage $ring_points 79e-6
} -returnCodes error -match glob -result {current 79e-6 A lies outside*}

test curves-same-transfer {sweeps 2 nA apart at one point} -body {
    curves::same_transfer [dict create drain_p {1e-4 2e-4} drain_n {2e-4 1e-4} vring 0.9] \
        [dict create drain_p {1e-4 2.00002e-4} drain_n {2e-4 1e-4} vring 1.0]
} -returnCodes error -match glob -result {diode currents move by 2e-09 A*}

test curves-same-transfer-order {the same 2 nA in the other side and order} -body {
    curves::same_transfer [dict create drain_p {1e-4 2e-4} drain_n {2.00002e-4 1e-4} vring 1.0] \
        [dict create drain_p {1e-4 2e-4} drain_n {2e-4 1e-4} vring 0.9]
} -returnCodes error -match glob -result {diode currents move by 2e-09 A*}

test curves-same-transfer-ok {sweeps within 1 nA} -body {
    curves::same_transfer [dict create drain_p {1e-4 2e-4} drain_n {2e-4 1e-4} vring 0.9] \
        [dict create drain_p {1.000005e-4 2e-4} drain_n {2e-4 1e-4} vring 1.0]
} -result {}

test curves-cpu {CPU seconds of this process are a number, not below zero} -body {
    expr {[curves::cpu_seconds] >= 0}
} -result 1

# Drain current between the points of a DC sweep, 1 mV a point from -2 mV
set gm [dict create sweep {-0.002 -0.001 0 0.001 0.002} drain_p {90e-6 95e-6 100e-6 105e-6 110e-6} \
    drain_n {110e-6 105e-6 100e-6 95e-6 90e-6}]

test curves-drain {a quarter of the way from 0 to 1 mV, each side} -body {
    list [format %.4e [curves::drain $gm drain_p 0.00025]] [format %.4e [curves::drain $gm drain_n 0.00025]]
} -result {1.0125e-04 9.8750e-05}

test curves-drain-end {on the last point} -body {
    format %.4e [curves::drain $gm drain_p 0.002]
} -result 1.1000e-04

test curves-drain-outside {an input beyond the sweep} -body {
    curves::drain $gm drain_p 0.0021
} -returnCodes error -result {input 0.0021 V lies outside the DC sweep}

# A ring whose frequency is the cube of its current in uA, and a straight
# transconductor of 1 uA/mV about 10 uA: F(G_P) - F(G_N) = 2 (3 * 100 v + v^3)
# for v in mV, so a tone of 2 mV gives 1200 + 2 * 0.75 * 8 = 1212 at the
# fundamental and 2 * 8 / 4 = 4 at the third, HD3 -49.629 dB.
set cube_ring {}
foreach current {5e-6 7e-6 9e-6 11e-6 13e-6 15e-6} {
    lappend cube_ring $current [expr {($current * 1e6) ** 3}]
}
set line_gm [dict create sweep {} drain_p {} drain_n {}]
for {set k -5} {$k <= 5} {incr k} {
    dict lappend line_gm sweep [expr {$k * 1e-3}]
    dict lappend line_gm drain_p [expr {(10 + $k) * 1e-6}]
    dict lappend line_gm drain_n [expr {(10 - $k) * 1e-6}]
}

test curves-static {third harmonic of a cubic ring behind a straight transconductor} -body {
    set result [curves::static_harmonics $line_gm $cube_ring 0.002]
    format "fundamental %.3f hd3 %.3f" [dict get $result fundamental] [dict get $result hd3_db]
} -result {fundamental 1212.000 hd3 -49.629}

test linearity-sweep-usage {the sweep needs a folder and a corner} -body {
    support::run linearity_sweep.tcl [support::path linearity_sweep]
} -result {1 {linearity: usage: tclsh scripts/linearity_sweep.tcl ?-j 1|2? BUILD_FOLDER CORNER...}}

test linearity-sweep-jobs {more than two runs at a time} -body {
    support::run linearity_sweep.tcl -j 4 [support::path linearity_sweep] tt
} -result {1 {linearity: -j "4" must be 1 or 2}}
