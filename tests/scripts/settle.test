# Tests of scripts/settle.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts settle.tcl]

# 100 uA rising as 1 - exp(-t/tau) with tau 1 us enters the 3% band at tau ln(1/0.03)
proc exponential {target tau stop step} {
    set time {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend time $t
        lappend values [expr {$target * (1 - exp(-$t / $tau))}]
    }
    return [list $time $values]
}

# Differential ring signal that starts at start_time, runs at frequency and stops at stop_time
proc ring {frequency start_time stop_time end step} {
    set time {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $step}]} {
        lappend time $t
        if {$t < $start_time || $t > $stop_time} {
            lappend values -0.001
        } else {
            lappend values [expr {-0.3 * cos(2 * $pi * $frequency * ($t - $start_time))}]
        }
    }
    return [list $time $values]
}

test settle-exponential {band entry of a known exponential} -body {
    lassign [exponential 100e-6 1e-6 10e-6 1e-9] time values
    format %.3f [expr {[settle::band_entry $time $values 100e-6 0.03] * 1e6}]
} -result [format %.3f [expr {log(1 / 0.03)}]]

test settle-overshoot {a waveform that overshoots from above enters from above} -body {
    set time {0 1 2 3 4}
    set values {0 150 104 101 100}
    format %.4f [settle::band_entry $time $values 100 0.03]
} -result 2.3333

test settle-tolerance-is-fraction {3 and 0.03 differ} -body {
    lassign [exponential 100e-6 1e-6 10e-6 1e-9] time values
    settle::band_entry $time $values 100e-6 3
} -returnCodes error -match glob -result {tolerance "3"*}

test settle-never {a value that ends 10% low never settles} -body {
    lassign [exponential 90e-6 1e-6 10e-6 1e-8] time values
    settle::band_entry $time $values 100e-6 0.03
} -returnCodes error -match glob -result {never settles*}

test settle-negative-target {a source current, negative, settles the same way} -body {
    set time {0 1 2 3}
    set values {0 -50 -99 -100}
    settle::band_entry $time $values -100 0.03
} -result [expr {1 + (-97.0 + 50) / (-99 + 50)}]

test settle-ring-start {a 50 MHz ring that starts at 2 us crosses upward a quarter period later} -body {
    lassign [ring 50e6 2e-6 1 4e-6 0.2e-9] time values
    format %.3f [expr {[settle::oscillation_start $time $values] * 1e6}]
} -result 2.005

test settle-ring-stops {a ring that stops before the end} -body {
    lassign [ring 50e6 1e-6 3e-6 4e-6 0.2e-9] time values
    settle::oscillation_start $time $values
} -returnCodes error -match glob -result {the oscillation stops*}

test settle-ring-dead {a ring that never runs} -body {
    lassign [ring 50e6 5e-6 6e-6 4e-6 1e-9] time values
    settle::oscillation_start $time $values
} -returnCodes error -match glob -result {0 rising crossings*}

test settle-latest-first {the later time wins, given first} -body {
    settle::latest {tail_p 5e-6 ring_p 2e-6}
} -result {tail_p 5e-6}

test settle-latest-second {the later time wins, given second} -body {
    settle::latest {ring_p 2e-6 tail_p 5e-6}
} -result {tail_p 5e-6}

test settle-latest-garbled {a time that is not a number} -body {
    settle::latest {ring_p 2e-6 tail_p late}
} -returnCodes error -result {time of tail_p "late" is not a number}

test settle-length-mismatch {columns of different lengths} -body {
    settle::band_entry {0 1 2} {0 1} 1 0.03
} -returnCodes error -match glob -result {time and values need the same length*}
