# Tests of scripts/isf.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts isf.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc ps {times} {
    lmap t $times {format %.1f [expr {$t * 1e12}]}
}

# Two phases from 0.8 to 1.8 V at 50 MHz with 1 ns edges: ph0 rises at
# 5 ns + k 20 ns and falls 10 ns later, ph1 runs 3 ns behind it
proc phases {name {shift 0}} {
    set grid [support::grid 105e-9 0.05e-9]
    set columns [list $grid]
    foreach delay [list $shift [expr {$shift + 3e-9}]] {
        set corners {0 0.8}
        for {set k 0} {$k < 5} {incr k} {
            set rise [expr {5e-9 + $k * 20e-9 + $delay}]
            lappend corners $rise 0.8 [expr {$rise + 1e-9}] 1.8 [expr {$rise + 10e-9}] 1.8 [expr {$rise + 11e-9}] 0.8
        }
        lappend corners 105e-9 0.8
        lappend columns [support::pwl $grid $corners]
    }
    return [wrdata::read [support::write_wrdata $name {time v(ph0) v(xdut.ph1)} $columns]]
}

set table [phases isf_phases.data]

test isf-crossings-both {both edges of ph0 at the midpoint of its swing} -body {
    ps [lrange [dict get [isf::crossings $table {ph0 ph1} 0 105e-9] ph0] 0 3]
} -result {5500.0 15500.0 25500.0 35500.0}

test isf-crossings-rising {rising edges only, ph1 3 ns later} -body {
    ps [lrange [dict get [isf::crossings $table {ph0 ph1} 0 105e-9 rising] ph1] 0 1]
} -result {8500.0 28500.0}

test isf-crossings-flat {a column with no swing} -body {
    set grid [support::grid 10e-9 1e-9]
    isf::crossings [wrdata::read [support::write_wrdata isf_flat.data {time ph0} [list $grid [lrepeat [llength $grid] 1.8]]]] ph0 0 10e-9
} -returnCodes error -match glob -result {*ph0 does not swing between 0 and 10e-9}

test isf-crossings-missing {a phase that was not saved} -body {
    isf::crossings $table {ph0 ph2} 0 105e-9
} -returnCodes error -match glob -result {*no vector named ph2}

test isf-mean-period {period from cycle starts} -body {
    format %.3f [expr {[isf::mean_period {5 15 25 35}] }]
} -result {10.000}

test isf-extend {starts carried forward at their mean period} -body {
    isf::extend {5.0 15.0 25.0} 5
} -result {5.0 15.0 25.0 35.0 45.0}

# Cycles start at 0, 10, 20 and so on; spacing 3 keeps each at least 27.5 after the last,
# so 0.9 after 82 cannot take 109 and waits for 119
set starts {}
for {set k 0} {$k < 20} {incr k} {
    lappend starts [expr {10.0 * $k}]
}

test isf-place {fractions of their cycles, each kept clear of the last} -body {
    isf::place $starts {0.5 0.5 0.2 0.9} 1 3
} -result {15.0 45.0 82.0 119.0}

test isf-place-short {a reference too short for the schedule} -body {
    isf::place [lrange $starts 0 5] {0.5 0.5 0.5} 1 3
} -returnCodes error -result {injection 3 of 3 needs more than the 6 cycle starts of the reference}

test isf-place-fraction {a fraction of a whole cycle or more} -body {
    isf::place $starts {0.5 1.0} 1 3
} -returnCodes error -result {cycle fraction "1.0" is not in [0, 1)}

test isf-delays {perturbed run 40 ps late everywhere} -body {
    set moved [phases isf_moved.data 40e-12]
    set pairs [isf::delays [isf::crossings $table {ph0 ph1} 0 105e-9] [isf::crossings $moved {ph0 ph1} 0 105e-9] 20e-9]
    list [llength $pairs] [ps [lsort -unique [lmap pair $pairs {format %.3e [lindex $pair 1]}]]]
} -result {20 40.0}

test isf-delays-early {an earlier crossing is a negative delay} -body {
    set pairs [isf::delays {ph0 {10e-9 30e-9}} {ph0 {9.99e-9 29.99e-9}} 20e-9]
    ps [lmap pair $pairs {lindex $pair 1}]
} -result {-10.0 -10.0}

test isf-delays-end {a crossing cut off at the end goes unpaired} -body {
    llength [isf::delays {ph0 {10e-9 30e-9 50e-9}} {ph0 {10.1e-9 30.1e-9}} 20e-9]
} -result 2

test isf-delays-gap {a crossing missing in the middle} -body {
    isf::delays {ph0 {10e-9 30e-9 50e-9 70e-9}} {ph0 {10e-9 50e-9 70e-9}} 20e-9
} -returnCodes error -match glob -result {ph0 crossing at 3e-8 has no partner*}

test isf-delays-phase {a phase missing from the perturbed run} -body {
    isf::delays {ph0 {10e-9} ph1 {12e-9}} {ph0 {10e-9}} 20e-9
} -returnCodes error -result {perturbed run has no crossings of ph1}

# Delay pairs every 1 ns: 0 until 100 ns, 10 ps after a pulse at 100 ns,
# 10 ps plus 2 ps for a slow rail recovery after 110 ns, and 7 ps after 200 ns
proc staircase {} {
    set pairs {}
    for {set i 0} {$i < 300} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 100e-9} {
            set delay 0.0
        } elseif {$t < 110e-9} {
            set delay 10e-12
        } elseif {$t < 200e-9} {
            set delay 12e-12
        } else {
            set delay 7e-12
        }
        lappend pairs [list $t $delay]
    }
    return $pairs
}

test isf-shifts {a 12 ps delay is -2 pi 12/20000 rad, an earlier crossing a positive shift} -body {
    set shifts [isf::shifts [staircase] {99.5e-9 199.5e-9} 20e-9 2]
    lmap shift $shifts {format %.6f [expr {$shift / (2 * acos(-1)) * 20000}]}
} -result {-12.000000 5.000000}

test isf-shifts-settle {a settle window shorter than the rail recovery reads low} -body {
    set shifts [isf::shifts [staircase] {99.5e-9} 10e-9 0]
    format %.3f [expr {-[lindex $shifts 0] / (2 * acos(-1)) * 10000}]
} -result {10.000}

test isf-shifts-close {injections closer than the settle time} -body {
    isf::shifts [staircase] {99.5e-9 130e-9} 20e-9 2
} -returnCodes error -match glob -result {injection at 130e-9 comes within 2.5 periods*}

test isf-shifts-empty {no crossings before an injection} -body {
    isf::shifts [staircase] {-50e-9} 20e-9 2
} -returnCodes error -match glob -result {no crossings between*}

test isf-cycle-mean {a triangle of height 1 over half the cycle has mean 0.25, in any order} -body {
    list [isf::cycle_mean {0 0.25 0.5 0.75} {0 1 0 0}] [isf::cycle_mean {0.5 0.75 0.25 0} {0 0 1 0}]
} -result {0.25 0.25}

test isf-cycle-mean-wrap {the interval from the last sample wraps to the first} -body {
    isf::cycle_mean {0.25 0.75} {2.0 0.0}
} -result {1.0}

test isf-cycle-mean-twice {a fraction given twice} -body {
    isf::cycle_mean {0.25 0.25 0.5} {1 2 3}
} -returnCodes error -result {cycle fraction 0.25 appears twice}

# One device with isf h0 throughout, 1e-23 A^2/Hz thermal and 3e-23 flicker at the
# first offset, 0 at the second; seven stages
set h0 1e12
set flat [dict create fractions {0 0.25 0.5 0.75} isf [lrepeat 4 $h0] thermal [lrepeat 4 1e-23] \
    flicker [lrepeat 4 {3e-23 0}]]

test isf-frequency-noise {white and flicker terms, seven stages, over 4 pi^2} -body {
    set noise [isf::frequency_noise [list $flat] 7 {100 1e6}]
    set scale [expr {7 * $h0 * $h0 / (4 * acos(-1) * acos(-1))}]
    list [near [lindex $noise 0] [expr {$scale * 4e-23}]] [near [lindex $noise 1] [expr {$scale * 1e-23}]]
} -result {1 1}

test isf-frequency-noise-odd {an isf of zero mean turns no flicker into phase noise} -body {
    set odd [dict replace $flat isf [list $h0 $h0 [expr {-$h0}] [expr {-$h0}]]]
    set noise [isf::frequency_noise [list $odd] 7 {100 1e6}]
    near [lindex $noise 0] [lindex $noise 1]
} -result 1

test isf-frequency-noise-devices {two devices add their powers} -body {
    set one [isf::frequency_noise [list $flat] 7 {100 1e6}]
    set two [isf::frequency_noise [list $flat $flat] 7 {100 1e6}]
    near [lindex $two 1] [expr {2 * [lindex $one 1]}]
} -result 1

test isf-frequency-noise-short {a flicker row short of the offsets} -body {
    isf::frequency_noise [list [dict replace $flat flicker [lrepeat 4 {3e-23}]]] 7 {100 1e6}
} -returnCodes error -result {flicker row has 1 values for 2 offsets}

test isf-frequency-noise-key {a device without thermal samples} -body {
    isf::frequency_noise [list [dict remove $flat thermal]] 7 {100 1e6}
} -returnCodes error -result {device has no thermal}

# Twelve grid points, quiet from 6 to 9
set quiet {0 0 0 0 0 0 1 1 1 1 0 0}

test isf-targets-stride {every fourth point, the quiet one left out, and the two edges} -body {
    isf::targets $quiet 4 0 {}
} -result {0 4 5 10}

test isf-targets-edges {two noisy points either side of the quiet stretch} -body {
    isf::targets $quiet 12 1 {}
} -result {0 4 5 10 11}

test isf-targets-centre {a centre near the end wraps to the start} -body {
    isf::targets [lrepeat 12 0] 12 1 {0.95}
} -result {0 10 11}

test isf-targets-range {a grid too small} -body {
    isf::targets {0 0} 1 0 {}
} -returnCodes error -result {grid of 2, stride 1 or spread 0 out of range}

test isf-interpolate {straight lines between samples, across the wrap} -body {
    lmap v [isf::interpolate {0.75 0.25} {0.0 2.0} {0.25 0.5 0.75 0.0 1.0}] {format %.3f $v}
} -result {2.000 1.000 0.000 1.000 1.000}

test isf-interpolate-one {a single sample holds for the whole cycle} -body {
    isf::interpolate {0.3} {5.0} {0.1 0.9}
} -result {5.0 5.0}

test isf-interpolate-empty {no samples} -body {
    isf::interpolate {} {} {0.1}
} -returnCodes error -result {interpolation needs one value a fraction, one at least}

test isf-quiet {quiet where both powers are low, in either order of size} -body {
    list [isf::quiet {1e-23 1e-26 1e-26 2e-24} {1e-20 1e-25 1e-19 1e-26} 1e-2 1e-4] \
        [isf::quiet {1e-26 1e-23} {1e-26 1e-20} 1e-2 1e-4]
} -result {{0 1 0 0} {1 0}}

test isf-quiet-lengths {samples of unequal count} -body {
    isf::quiet {1 2} {1} 1e-2 1e-4
} -returnCodes error -result {quiet needs as many thermal as flicker samples, one at least}

test isf-half-cycle {fractions moved on by half a cycle, wrapping at 1} -body {
    isf::half_cycle {0.0 1.5 0.25 -2.0 0.75 3.0}
} -result {0.5 1.5 0.75 -2.0 0.25 3.0}

test isf-half-cycle-odd {a fraction without its value} -body {
    isf::half_cycle {0.1 2.0 0.3}
} -returnCodes error -result {half_cycle needs pairs of fraction and value, got 3 items}

test isf-half-cycle-range {a fraction of a whole cycle} -body {
    isf::half_cycle {1.0 2.0}
} -returnCodes error -result {cycle fraction "1.0" is not in [0, 1)}

test isf-rms-difference {relative to the first list, so the order matters} -body {
    list [format %.4f [isf::rms_difference {2.0 0.0} {1.0 0.0}]] [format %.4f [isf::rms_difference {1.0 0.0} {2.0 0.0}]] \
        [format %.4f [isf::rms_difference {1.0 1.0} {1.0 -1.0}]]
} -result {0.5000 1.0000 1.4142}

test isf-rms-difference-zero {a zero isf to compare against} -body {
    isf::rms_difference {0.0 0.0} {1.0 0.0}
} -returnCodes error -result {rms difference against an isf that is zero everywhere}

test isf-rms-difference-lengths {lists of unequal length} -body {
    isf::rms_difference {1.0 0.0} {1.0}
} -returnCodes error -result {rms difference needs two lists of equal length, one value at least}

test isf-crossings-difference {a difference of two phases crosses zero twice a cycle} -body {
    set grid [support::grid 105e-9 0.05e-9]
    set corners {0 -1.0}
    for {set k 0} {$k < 5} {incr k} {
        set rise [expr {5e-9 + $k * 20e-9}]
        lappend corners $rise -1.0 [expr {$rise + 1e-9}] 1.0 [expr {$rise + 10e-9}] 1.0 [expr {$rise + 11e-9}] -1.0
    }
    lappend corners 105e-9 -1.0
    set table [wrdata::read [support::write_wrdata isf_difference.data {time dph0} [list $grid [support::pwl $grid $corners]]]]
    ps [lrange [dict get [isf::crossings $table dph0 0 105e-9] dph0] 0 3]
} -result {5500.0 15500.0 25500.0 35500.0}
