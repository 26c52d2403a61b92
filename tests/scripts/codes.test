# Tests of scripts/codes.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts codes.tcl]

set vdd 1.8
set grid [support::grid 40e-9 10e-12]

# CLKS rises at 10 and 30 ns, 100 ps edges
proc clock_wave {} {
    global grid vdd
    support::pwl $grid [list 0 0 10e-9 0 10.1e-9 $vdd 20e-9 $vdd 20.1e-9 0 30e-9 0 30.1e-9 $vdd 40e-9 $vdd]
}

proc flat {value} {
    global grid
    lrepeat [llength $grid] $value
}

# One output a sampler: the level it reads after each edge
proc output_wave {bits} {
    global grid vdd
    lassign $bits first second
    support::pwl $grid [list 0 0 10.5e-9 0 10.6e-9 [expr {$first * $vdd}] \
        30.5e-9 [expr {$first * $vdd}] 30.6e-9 [expr {$second * $vdd}] 40e-9 [expr {$second * $vdd}]]
}

# Lower sense node falls through VDD/2 the given delays after the 50% point of each edge
proc sense_wave {delays} {
    global grid vdd
    set corners {0 1.8}
    foreach edge {10.05e-9 30.05e-9} delay $delays {
        if {$delay eq "never"} {
            continue
        }
        set fall [expr {$edge + $delay}]
        lappend corners [expr {$fall - 10e-12}] $vdd [expr {$fall + 10e-12}] 0 [expr {$fall + 5e-9}] 0 [expr {$fall + 5.1e-9}] $vdd
    }
    lappend corners 40e-9 $vdd
    support::pwl $grid $corners
}

# Three samplers: ph0 = 1.0, ph1 = 0.5, ph2 = 0.8 V, so the signs are + - -
proc sampler_case {name args} {
    global grid vdd
    set options [dict merge {
        phases {1.0 0.5 0.8}
        bits {{1 1} {0 0} {0 0}}
        delays {{100e-12 150e-12} {300e-12 200e-12} {250e-12 120e-12}}
        swing_low 0.5
    } $args]
    set names [list time v(vdd) v(clks) v(s0)]
    set columns [list $grid [flat $vdd] [clock_wave] \
        [support::pwl $grid [list 0 [dict get $options swing_low] 20e-9 1.5 40e-9 [dict get $options swing_low]]]]
    set k 0
    foreach level [dict get $options phases] {
        lappend names v(ph$k)
        lappend columns [flat $level]
        incr k
    }
    set k 0
    foreach bits [dict get $options bits] {
        lappend names v(d$k)
        lappend columns [output_wave $bits]
        incr k
    }
    set k 0
    foreach delays [dict get $options delays] {
        lappend names xp$k xn$k
        lappend columns [sense_wave $delays] [flat $vdd]
        incr k
    }
    wrdata::read [support::write_wrdata $name $names $columns]
}

proc summary {result} {
    list [dict get $result code_errors] [dict get $result code_bits_checked] [dict get $result code_bits] \
        [format %.3f [dict get $result t_decide_ns]] [format %.3f [dict get $result t_resolve_ns]]
}

test codes-known {right bits, slowest decision 300 ps} -body {
    summary [codes::check [sampler_case codes_known.txt] 5e-9]
} -result {0 6 6 0.300 0.300}

test codes-slowest-last {slowest decision in the last sample} -body {
    summary [codes::check [sampler_case codes_last.txt delays {{100e-12 150e-12} {120e-12 200e-12} {110e-12 420e-12}}] 5e-9]
} -result {0 6 6 0.420 0.420}

test codes-wrong-bit {one bit read wrong in the second sample} -body {
    set result [codes::check [sampler_case codes_wrong.txt bits {{1 1} {0 1} {0 0}}] 5e-9]
    lassign [lindex [dict get $result wrong] 0] sample k difference bit
    list [summary $result] $sample $k [format %.2f $difference] $bit
} -result {{1 6 6 0.300 0.300} 1 1 -0.30 1}

test codes-swapped-sign {every bit inverted} -body {
    summary [codes::check [sampler_case codes_swapped.txt bits {{0 0} {1 1} {1 1}}] 5e-9]
} -result {6 6 6 0.300 0.300}

test codes-near-crossing {a bit within 10% of the swing is not counted, but its delay is resolved} -body {
    summary [codes::check [sampler_case codes_near.txt phases {1.0 0.5 0.95} \
        delays {{100e-12 150e-12} {300e-12 200e-12} {250e-12 700e-12}}] 5e-9]
} -result {0 4 6 0.300 0.700}

test codes-margin-scales {with a quarter of the swing as margin, dv of -0.2 V is left out too} -body {
    summary [codes::check [sampler_case codes_known.txt] 5e-9 0.25]
} -result {0 4 6 0.300 0.300}

test codes-undecided {a sampler whose sense nodes never fall is an error} -body {
    set result [codes::check [sampler_case codes_undecided.txt delays {{100e-12 150e-12} {300e-12 never} {250e-12 120e-12}}] 5e-9]
    summary $result
} -result {1 6 6 5.000 5.000}

test codes-edges-need-data {an edge without read_delay of data after it is left out} -body {
    summary [codes::check [sampler_case codes_known.txt] 15e-9]
} -result {0 3 3 0.300 0.300}

test codes-no-edge {no edge with enough data after it} -body {
    codes::check [sampler_case codes_known.txt] 35e-9
} -returnCodes error -match glob -result {*no rising CLKS edge*}

test codes-missing-outputs {fewer outputs than phases} -body {
    codes::check [sampler_case codes_short.txt bits {{1 1} {0 0}}] 5e-9
} -returnCodes error -match glob -result {*3 phase columns but not as many d columns}

test codes-missing-swing {no s0 column} -body {
    set table [sampler_case codes_known.txt]
    dict set table names [lreplace [dict get $table names] 3 3 v(x0)]
    codes::check $table 5e-9
} -returnCodes error -match glob -result {*no vector named s0}

test codes-missing-file {missing file} -body {
    codes::check [wrdata::read [support::path no_such_codes.txt]]
} -returnCodes error -match glob -result {*no_such_codes.txt: no such file}

test codes-garbled {a field that is not a number} -body {
    codes::check [wrdata::read [support::case codes_garbled.txt]]
} -returnCodes error -match glob -result {*line 3: "1.8e+0x" is not a number}

# Offsets: dv0 rises 10 mV and dv1 falls 10 mV an edge, from -40 and +40 mV at
# the first of ten edges at 5, 15, ... 95 ns. Sampler 0 reads 1 from dv0 = 20 mV,
# sampler 1 reads 0 from dv1 = -30 mV.
set ramp_grid [support::grid 100e-9 50e-12]

proc step_wave {high_from high} {
    global ramp_grid vdd
    set values {}
    foreach t $ramp_grid {
        set edge [expr {int(floor(($t - 5.5e-9) / 10e-9))}]
        set on [expr {$t >= 5.5e-9 && ($edge >= $high_from) == $high}]
        lappend values [expr {$on ? $vdd : 0.0}]
    }
    return $values
}

# One decision an edge, from a list of bits for edges 0 to 9
proc bits_wave {bits} {
    global ramp_grid vdd
    set values {}
    foreach t $ramp_grid {
        set edge [expr {int(floor(($t - 5.5e-9) / 10e-9))}]
        set on [expr {$t >= 5.5e-9 && [lindex $bits [expr {min($edge, 9)}]]}]
        lappend values [expr {$on ? $vdd : 0.0}]
    }
    return $values
}

proc offset_case {name d0 d1 {state_volts 0.5}} {
    global ramp_grid vdd
    set corners {0 0}
    for {set n 0} {$n < 10} {incr n} {
        set edge [expr {5e-9 + $n * 10e-9}]
        lappend corners [expr {$edge - 50e-12}] 0 [expr {$edge + 50e-12}] $vdd \
            [expr {$edge + 4.85e-9}] $vdd [expr {$edge + 4.95e-9}] 0
    }
    set clock [support::pwl $ramp_grid [concat $corners {100e-9 0}]]
    set rising [support::pwl $ramp_grid {0 -0.045 100e-9 0.055}]
    set falling {}
    foreach value $rising {
        lappend falling [expr {-$value}]
    }
    set names {time v(vdd) v(clks) state_volts dv0 dv1 v(d0) v(d1)}
    set columns [list $ramp_grid [lrepeat [llength $ramp_grid] $vdd] $clock \
        [lrepeat [llength $ramp_grid] $state_volts] $rising $falling $d0 $d1]
    wrdata::read [support::write_wrdata $name $names $columns]
}

proc rounded {result} {
    set out {}
    foreach key {offsets shifts} {
        set values {}
        foreach value [dict get $result $key] {
            lappend values [format %.4f $value]
        }
        lappend out $values
    }
    return $out
}

test offsets-known {thresholds halfway between the flipping edges} -body {
    rounded [codes::offsets [offset_case offsets_known.txt [step_wave 6 1] [step_wave 7 0]] 2e-9]
} -result {{0.0150 -0.0250} {0.0300 -0.0500}}

test offsets-state-volts {the shift scales with the phase difference in one state} -body {
    rounded [codes::offsets [offset_case offsets_scaled.txt [step_wave 6 1] [step_wave 7 0] 0.25] 2e-9]
} -result {{0.0150 -0.0250} {0.0600 -0.1000}}

test offsets-band-first {sampler 0 goes back once before it settles, sampler 1 flips cleanly} -body {
    set result [codes::offsets [offset_case offsets_band0.txt [bits_wave {0 0 0 0 1 0 1 1 1 1}] [step_wave 7 0]] 2e-9]
    set bands {}
    foreach band [dict get $result bands] {
        lappend bands [format %.4f $band]
    }
    list {*}[rounded $result] $bands
} -result {{0.0050 -0.0250} {0.0100 -0.0500} {0.0200 0.0000}}

test offsets-band-second {the same band on sampler 1} -body {
    set result [codes::offsets [offset_case offsets_band1.txt [step_wave 6 1] [bits_wave {1 1 1 1 1 0 1 0 0 0}]] 2e-9]
    set bands {}
    foreach band [dict get $result bands] {
        lappend bands [format %.4f $band]
    }
    list {*}[rounded $result] $bands
} -result {{0.0150 -0.0150} {0.0300 -0.0300} {0.0000 0.0200}}

test offsets-returns {a sampler that leaves its level and comes back} -body {
    codes::offsets [offset_case offsets_returns.txt [bits_wave {0 0 0 1 1 0 0 0 0 0}] [step_wave 7 0]] 2e-9
} -returnCodes error -match glob -result {*sampler 0 flips 2 times over the ramp and ends where it started}

test offsets-swapped-sign {a sampler that falls as its difference rises} -body {
    codes::offsets [offset_case offsets_swapped.txt [step_wave 6 0] [step_wave 7 0]] 2e-9
} -returnCodes error -match glob -result {*sampler 0 reads 0 as its difference rises*}

test offsets-no-flip {a sampler stuck at one level} -body {
    codes::offsets [offset_case offsets_stuck.txt [step_wave 0 1] [step_wave 7 0]] 2e-9
} -returnCodes error -match glob -result {*sampler 0 flips 0 times*}

test offsets-missing-state {no state_volts column} -body {
    set table [offset_case offsets_known.txt [step_wave 6 1] [step_wave 7 0]]
    dict set table names [lreplace [dict get $table names] 3 3 other]
    codes::offsets $table 2e-9
} -returnCodes error -match glob -result {*no vector named state_volts}

tcltest::cleanupTests
