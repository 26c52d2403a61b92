# SNDR, SNR and THD of a coherent tone from one output value a sample

package require math::fourier

namespace eval ::sndr {
    namespace export read analyse
}

# One number a line, blank lines ignored. Anything else voids the file.
proc ::sndr::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line]} {
            error "$path: line $number: \"$line\" is not a number"
        }
        lappend values $line
    }
    if {[llength $values] == 0} {
        error "$path: no samples"
    }
    return $values
}

# Power of each bin from 0 to N/2, one-sided, so that a sine of amplitude A
# gives A^2/2 in its bin. N must be a power of two, since math::fourier falls
# back to a plain DFT otherwise, which takes hours at the lengths used here.
proc ::sndr::powers {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "$count samples, expected a power of two of 16 or more"
    }
    set spectrum [math::fourier::dft $samples]
    set scale [expr {2.0 / (double($count) * $count)}]
    set result {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lassign [lindex $spectrum $k] re im
        set power [expr {$scale * ($re * $re + $im * $im)}]
        if {$k == 0 || $k == $count / 2} {
            set power [expr {0.5 * $power}]
        }
        lappend result $power
    }
    return $result
}

# Figures of a coherent tone at tone_hz over the band from low_hz to high_hz,
# both edges included. Harmonics 2 to last_harmonic that fall in the band,
# after folding about fs/2, are distortion; every other bin in the band but the
# tone's own is noise.
proc ::sndr::analyse {samples fs tone_hz low_hz high_hz {last_harmonic 9}} {
    foreach {name value} [list fs $fs tone $tone_hz low $low_hz high $high_hz] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name \"$value\" is not a frequency"
        }
    }
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "$count samples, expected a power of two of 16 or more"
    }
    set bin [expr {double($fs) / $count}]
    set tone_bin [expr {round($tone_hz / $bin)}]
    if {abs($tone_hz / $bin - $tone_bin) > 1e-6 || $tone_bin < 1} {
        error "tone at $tone_hz Hz is not on a bin of [format %.6g $bin] Hz, so the record is not coherent"
    }
    set first [expr {int(ceil($low_hz / $bin - 1e-9))}]
    set last [expr {int(floor($high_hz / $bin + 1e-9))}]
    set first [expr {max($first, 1)}]
    set last [expr {min($last, $count / 2)}]
    if {$tone_bin < $first || $tone_bin > $last} {
        error "tone at $tone_hz Hz lies outside the band from $low_hz to $high_hz Hz"
    }

    set powers [powers $samples]
    set signal [lindex $powers $tone_bin]
    if {$signal <= 0} {
        error "no power at the tone's bin"
    }

    set harmonic_bins {}
    for {set h 2} {$h <= $last_harmonic} {incr h} {
        set k [expr {($h * $tone_bin) % $count}]
        if {$k > $count / 2} {
            set k [expr {$count - $k}]
        }
        if {$k >= $first && $k <= $last && $k != $tone_bin && $k ni $harmonic_bins} {
            lappend harmonic_bins $k
        }
    }
    set distortion 0.0
    foreach k $harmonic_bins {
        set distortion [expr {$distortion + [lindex $powers $k]}]
    }
    set total 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k != $tone_bin} {
            set total [expr {$total + [lindex $powers $k]}]
        }
    }
    set noise [expr {$total - $distortion}]
    if {$total <= 0 || $noise <= 0} {
        error "no noise in the band, so SNDR and SNR are unbounded"
    }

    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    dict set result sndr_db [expr {10.0 * log10($signal / $total)}]
    dict set result snr_db [expr {10.0 * log10($signal / $noise)}]
    if {$distortion <= 0} {
        error "no power at any harmonic in the band"
    }
    dict set result thd_db [expr {10.0 * log10($distortion / $signal)}]
    dict set result amplitude [expr {sqrt(2.0 * $signal)}]
    dict set result mean $mean
    dict set result bins [list $first $last]
    dict set result harmonic_bins $harmonic_bins
    return $result
}

# Mean frequency over a window from the times of one crossing a cycle. The
# phase is interpolated in a straight line between crossings, so a window of
# exactly one sample period averages the samplers' load over their own cycle.
proc ::sndr::mean_frequency {times from to} {
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "crossings do not span the window from $from to $to"
    }
    set phases {}
    foreach t [list $from $to] {
        set k 0
        while {[lindex $times [expr {$k + 1}]] < $t} {
            incr k
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        if {$t1 <= $t0} {
            error "crossing times must rise, $t1 follows $t0"
        }
        lappend phases [expr {$k + ($t - $t0) / ($t1 - $t0)}]
    }
    return [expr {([lindex $phases 1] - [lindex $phases 0]) / ($to - $from)}]
}

# Worst difference between two lists of mean counts a sample at the same input
# levels, in percent of the reference's full-scale count. The levels are given
# as fractions of full scale, and the full-scale count is the reference's slope
# between its lowest and highest level.
proc ::sndr::level_error {fractions model reference} {
    if {[llength $fractions] < 2 || [llength $model] != [llength $fractions]
            || [llength $reference] != [llength $fractions]} {
        error "need one model and one reference mean for each of two levels or more"
    }
    foreach value [concat $fractions $model $reference] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    set low [lsearch -exact $fractions [tcl::mathfunc::min {*}$fractions]]
    set high [lsearch -exact $fractions [tcl::mathfunc::max {*}$fractions]]
    set span [expr {[lindex $fractions $high] - [lindex $fractions $low]}]
    set full_scale [expr {([lindex $reference $high] - [lindex $reference $low]) / $span}]
    if {$span <= 0 || $full_scale <= 0} {
        error "the reference does not rise over the levels"
    }
    set worst 0.0
    foreach a $model b $reference {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [list [expr {100.0 * $worst / $full_scale}] $full_scale]
}
