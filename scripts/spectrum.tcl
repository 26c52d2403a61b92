# Noise spectra: ngspice noise blocks, log-log interpolation and band integrals

namespace eval ::spectrum {
    namespace export blocks at integrate phase_noise_dbc referred_rms
}

# Blocks that repeated wrdata calls append to one file, each a header line
# of names and rows of {frequency value}. Returns one {frequencies values}
# pair a block. Every block must span the same frequencies.
proc ::spectrum::blocks {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set blocks {}
    set frequencies {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path: line $number has [llength $fields] fields, expected 2"
        }
        lassign $fields first second
        if {![string is double -strict $first]} {
            if {[llength $frequencies] > 0} {
                lappend blocks [list $frequencies $values]
            } elseif {$number > 1} {
                error "$path: line $number: header without rows before it"
            }
            set frequencies {}
            set values {}
            continue
        }
        if {$number == 1} {
            error "$path: the first line holds numbers, not names (set wr_vecnames before wrdata)"
        }
        if {![string is double -strict $second]} {
            error "$path: line $number: \"$second\" is not a number"
        }
        lappend frequencies $first
        lappend values $second
    }
    if {[llength $frequencies] > 0} {
        lappend blocks [list $frequencies $values]
    }
    if {[llength $blocks] == 0} {
        error "$path: no noise blocks"
    }
    set grid [lindex $blocks 0 0]
    set i 0
    foreach block $blocks {
        incr i
        if {[lindex $block 0] ne $grid} {
            error "$path: block $i has other frequencies than block 1"
        }
    }
    return $blocks
}

# Value at frequency f by straight lines between the points on log-log axes
proc ::spectrum::at {frequencies values f} {
    check $frequencies $values
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "frequency $f lies outside [lindex $frequencies 0] to [lindex $frequencies end]"
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f1 [lindex $frequencies $i]
        if {$f <= $f1} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            set slope [expr {log($v1 / $v0) / log($f1 / $f0)}]
            return [expr {$v0 * pow($f / $f0, $slope)}]
        }
    }
}

# Integral of a density from f1 to f2, exact for a power law between points
proc ::spectrum::integrate {frequencies values f1 f2} {
    check $frequencies $values
    if {$f2 <= $f1} {
        error "band from $f1 to $f2 is empty"
    }
    set points [list [list $f1 [at $frequencies $values $f1]]]
    foreach f $frequencies v $values {
        if {$f > $f1 && $f < $f2} {
            lappend points [list $f $v]
        }
    }
    lappend points [list $f2 [at $frequencies $values $f2]]
    set sum 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] fa va
        lassign [lindex $points $i] fb vb
        set exponent [expr {log($vb / $va) / log($fb / $fa)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set sum [expr {$sum + $va * $fa * log($fb / $fa)}]
        } else {
            set sum [expr {$sum + $va * $fa / ($exponent + 1.0) * (pow($fb / $fa, $exponent + 1.0) - 1.0)}]
        }
    }
    return $sum
}

# Single-sideband phase noise in dBc/Hz at offset f from the one-sided
# frequency noise density (Hz^2/Hz): S_phi = S_f / f^2 and L = S_phi / 2
proc ::spectrum::phase_noise_dbc {frequency_noise offset} {
    if {$frequency_noise <= 0 || $offset <= 0} {
        error "phase noise needs a positive density and offset, got $frequency_noise at $offset"
    }
    return [expr {10.0 * log10($frequency_noise / (2.0 * $offset * $offset))}]
}

# Rms input of count uncorrelated oscillators alike, each with frequency
# noise density S_f (Hz^2/Hz), through a frequency gain in Hz/V, over f1 to f2
proc ::spectrum::referred_rms {frequencies frequency_noise gain count f1 f2} {
    if {![string is double -strict $gain] || $gain == 0 || $count < 1} {
        error "gain \"$gain\" or count \"$count\" unusable"
    }
    set input [lmap s $frequency_noise {expr {$count * $s / ($gain * $gain)}}]
    return [expr {sqrt([integrate $frequencies $input $f1 $f2])}]
}

proc ::spectrum::check {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "a spectrum needs two points at least and one value a frequency"
    }
    set previous 0
    foreach f $frequencies v $values {
        if {![string is double -strict $f] || ![string is double -strict $v]} {
            error "spectrum point \"$f $v\" is not a pair of numbers"
        }
        if {$f <= $previous} {
            error "frequencies must be positive and rising, $f follows $previous"
        }
        if {$v <= 0} {
            error "density $v at $f Hz is not positive"
        }
        set previous $f
    }
}
