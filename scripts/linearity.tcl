# Static transfer curves: least-squares polynomials and the harmonics of a tone through them

namespace eval ::linearity {
    namespace export fit evaluate harmonics tone period_harmonics
}

proc ::linearity::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
}

# Least-squares polynomial through the points {xs ys}. The fit is made on x
# scaled to -1..1 over the points, which keeps the normal equations well
# conditioned. Returns a dict of centre, scale, coefficients (lowest order
# first, in scaled x), and the rms and worst residual of the points.
proc ::linearity::fit {xs ys degree} {
    numbers x $xs
    numbers y $ys
    if {![string is integer -strict $degree] || $degree < 1} {
        error "degree \"$degree\" is not a positive integer"
    }
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] inputs for [llength $ys] values"
    }
    if {[llength $xs] <= $degree} {
        error "[llength $xs] points cannot fix a polynomial of degree $degree"
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[llength [lsort -real -unique $xs]] != [llength $xs]} {
        error "an input appears twice"
    }
    set centre [expr {0.5 * ($low + $high)}]
    set scale [expr {0.5 * ($high - $low)}]

    # normal equations
    set n [expr {$degree + 1}]
    set rows {}
    for {set r 0} {$r < $n} {incr r} {
        lappend rows [lrepeat [expr {$n + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {($x - $centre) / $scale}]
        set powers {}
        set power 1.0
        for {set k 0} {$k <= 2 * $degree} {incr k} {
            lappend powers $power
            set power [expr {$power * $u}]
        }
        for {set r 0} {$r < $n} {incr r} {
            for {set c 0} {$c < $n} {incr c} {
                lset rows $r $c [expr {[lindex $rows $r $c] + [lindex $powers [expr {$r + $c}]]}]
            }
            lset rows $r $n [expr {[lindex $rows $r $n] + [lindex $powers $r] * $y}]
        }
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set best $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $col]) > abs([lindex $rows $best $col])} {
                set best $r
            }
        }
        set swap [lindex $rows $col]
        lset rows $col [lindex $rows $best]
        lset rows $best $swap
        set pivot [lindex $rows $col $col]
        if {abs($pivot) < 1e-12} {
            error "the fit of degree $degree is singular"
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} {
                continue
            }
            set factor [expr {[lindex $rows $r $col] / $pivot}]
            for {set c $col} {$c <= $n} {incr c} {
                lset rows $r $c [expr {[lindex $rows $r $c] - $factor * [lindex $rows $col $c]}]
            }
        }
    }
    set coefficients {}
    for {set k 0} {$k < $n} {incr k} {
        lappend coefficients [expr {[lindex $rows $k $n] / [lindex $rows $k $k]}]
    }

    set result [dict create centre $centre scale $scale coefficients $coefficients low $low high $high]
    set sum 0.0
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs([evaluate $result $x] - $y)}]
        set sum [expr {$sum + $error * $error}]
        set worst [expr {max($worst, $error)}]
    }
    dict set result rms [expr {sqrt($sum / [llength $xs])}]
    dict set result worst $worst
    return $result
}

proc ::linearity::evaluate {fit x} {
    set u [expr {($x - [dict get $fit centre]) / [dict get $fit scale]}]
    set value 0.0
    foreach coefficient [lreverse [dict get $fit coefficients]] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# Harmonics of the fitted curve driven by amplitude sin(wt) about zero, as
# period_harmonics gives them. The tone must stay within the fitted points.
proc ::linearity::harmonics {fit amplitude {last 9}} {
    numbers amplitude [list $amplitude]
    if {$amplitude <= 0} {
        error "amplitude $amplitude is not positive"
    }
    if {-$amplitude < [dict get $fit low] - 1e-12 || $amplitude > [dict get $fit high] + 1e-12} {
        error "a tone of $amplitude leaves the fitted range [dict get $fit low] to [dict get $fit high]"
    }
    set degree [expr {[llength [dict get $fit coefficients]] - 1}]
    set count 64
    while {$count <= 2 * max($degree, $last)} {
        set count [expr {2 * $count}]
    }
    set values {}
    foreach x [tone $amplitude $count] {
        lappend values [evaluate $fit $x]
    }
    return [period_harmonics $values $last]
}

# One period of amplitude sin(wt) in count samples
proc ::linearity::tone {amplitude count} {
    set pi 3.14159265358979323846
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $n / $count)}]
    }
    return $values
}

# Harmonics of one period of samples, from a DFT. Returns the fundamental's
# amplitude, the amplitudes of harmonics 2 to last, and HD3 and THD
# (harmonics 2 to last) in dB against the fundamental.
proc ::linearity::period_harmonics {values {last 9}} {
    numbers value $values
    set count [llength $values]
    if {$count <= 2 * $last} {
        error "$count samples a period cannot resolve harmonic $last"
    }
    set pi 3.14159265358979323846
    set amplitudes {}
    for {set k 1} {$k <= $last} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $k * $n / $count}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $count}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental in the period"
    }
    set distortion 0.0
    foreach value [lrange $amplitudes 1 end] {
        set distortion [expr {$distortion + $value * $value}]
    }
    set third [lindex $amplitudes 2]
    if {$third < 1e-9 * $fundamental || sqrt($distortion) < 1e-9 * $fundamental} {
        error "no distortion in the period"
    }
    return [dict create fundamental $fundamental harmonics [lrange $amplitudes 1 end] \
        hd3_db [expr {20.0 * log10($third / $fundamental)}] \
        thd_db [expr {10.0 * log10($distortion / ($fundamental * $fundamental))}]]
}
