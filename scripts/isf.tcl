# Impulse sensitivity of a ring from a reference and a perturbed transient

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval ::isf {
    namespace export crossings targets interpolate quiet mean_period extend place delays shifts cycle_mean frequency_noise \
        half_cycle rms_difference
}

# Mid-swing crossing times of each named phase column, both edges or rising
# only: a dict from name to its list of times. The window's extremes of each
# column set its swing, and the thresholds sit at 30% and 70% of it.
proc ::isf::crossings {table names from to {mode both}} {
    set result [dict create]
    set time [lindex [dict get $table columns] 0]
    foreach name $names {
        set values [wrdata::column $table $name]
        set window {}
        foreach t $time v $values {
            if {$t >= $from && $t <= $to} {
                lappend window $v
            }
        }
        if {[llength $window] < 3} {
            error "[dict get $table path]: fewer than three rows between $from and $to"
        }
        set bottom [tcl::mathfunc::min {*}$window]
        set top [tcl::mathfunc::max {*}$window]
        if {$top - $bottom <= 0} {
            error "[dict get $table path]: $name does not swing between $from and $to"
        }
        set low [expr {$bottom + 0.3 * ($top - $bottom)}]
        set high [expr {$bottom + 0.7 * ($top - $bottom)}]
        set edges [edges::count $table $name -from $from -to $to -low $low -high $high -edges $mode]
        dict set result $name [dict get $edges times]
    }
    return $result
}

# Grid indices at which to pulse one device, out of a uniform grid of
# count fractions: every stride-th index, spread indices either side of each
# listed centre, and the last noisy index before and the first after every
# quiet stretch with spread more beyond each. Quiet indices are left out.
# Returns them sorted.
proc ::isf::targets {quiet stride spread centres} {
    set count [llength $quiet]
    if {$count < 4 || $stride < 1 || $spread < 0} {
        error "grid of $count, stride $stride or spread $spread out of range"
    }
    set wanted {}
    for {set i 0} {$i < $count} {incr i $stride} {
        lappend wanted $i
    }
    foreach centre $centres {
        set middle [expr {int(round($centre * $count))}]
        for {set i [expr {$middle - $spread}]} {$i <= $middle + $spread} {incr i} {
            lappend wanted [expr {$i % $count}]
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {($i + 1) % $count}]
        if {[lindex $quiet $i] == [lindex $quiet $next]} {
            continue
        }
        set edge [expr {[lindex $quiet $i] ? $next : $i}]
        set step [expr {[lindex $quiet $i] ? 1 : -1}]
        for {set k 0} {$k <= $spread} {incr k} {
            lappend wanted [expr {($edge + $step * $k) % $count}]
        }
    }
    set result {}
    foreach i [lsort -integer -unique $wanted] {
        if {![lindex $quiet $i]} {
            lappend result $i
        }
    }
    return $result
}

# Periodic straight-line interpolation of values known at some fractions of
# the cycle onto other fractions
proc ::isf::interpolate {fractions values grid} {
    if {[llength $fractions] != [llength $values] || [llength $fractions] == 0} {
        error "interpolation needs one value a fraction, one at least"
    }
    set pairs [lsort -real -index 0 [lmap x $fractions v $values {list $x $v}]]
    if {[llength $pairs] == 1} {
        return [lrepeat [llength $grid] [lindex $pairs 0 1]]
    }
    set first [lindex $pairs 0]
    set last [lindex $pairs end]
    set pairs [linsert $pairs 0 [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]]
    lappend pairs [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]
    set result {}
    foreach x $grid {
        set x [expr {$x - floor($x)}]
        for {set i 1} {$i < [llength $pairs]} {incr i} {
            lassign [lindex $pairs $i] x1 v1
            if {$x <= $x1} {
                lassign [lindex $pairs [expr {$i - 1}]] x0 v0
                lappend result [expr {$x1 == $x0 ? $v1 : $v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
                break
            }
        }
    }
    return $result
}

# Samples at which a device is quiet: its thermal power below floor times its
# largest over the cycle, and its flicker power below flicker_floor times its
# largest. Returns one 0 or 1 a sample.
proc ::isf::quiet {thermal flicker floor flicker_floor} {
    if {[llength $thermal] != [llength $flicker] || [llength $thermal] == 0} {
        error "quiet needs as many thermal as flicker samples, one at least"
    }
    set top_thermal [tcl::mathfunc::max {*}$thermal]
    set top_flicker [tcl::mathfunc::max {*}$flicker]
    lmap a $thermal b $flicker {
        expr {$a <= $floor * $top_thermal && $b <= $flicker_floor * $top_flicker}
    }
}

# Injection times at the given fractions of the reference's cycles, from
# cycle first on. Each lands in the earliest cycle that keeps it at least
# spacing less a quarter mean periods after the one before.
proc ::isf::place {starts fractions first spacing} {
    if {$spacing < 1 || $first < 0 || [llength $starts] < 2} {
        error "first cycle $first, spacing $spacing or [llength $starts] cycle starts out of range"
    }
    set period [mean_period $starts]
    set times {}
    set cycle $first
    set previous {}
    foreach x $fractions {
        if {![string is double -strict $x] || $x < 0 || $x >= 1} {
            error "cycle fraction \"$x\" is not in \[0, 1)"
        }
        while 1 {
            if {$cycle + 1 >= [llength $starts]} {
                error "injection [expr {[llength $times] + 1}] of [llength $fractions] needs more than the [llength $starts] cycle starts of the reference"
            }
            set t0 [lindex $starts $cycle]
            set t [expr {$t0 + $x * ([lindex $starts [expr {$cycle + 1}]] - $t0)}]
            if {$previous eq "" || $t >= $previous + ($spacing - 0.25) * $period} {
                break
            }
            incr cycle
        }
        lappend times $t
        set previous $t
    }
    return $times
}

# Mean period of a list of cycle starts
proc ::isf::mean_period {starts} {
    if {[llength $starts] < 2} {
        error "a period needs two cycle starts at least, got [llength $starts]"
    }
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / ([llength $starts] - 1)}]
    if {$period <= 0} {
        error "cycle starts do not rise"
    }
    return $period
}

# Cycle starts carried forward at their mean period until there are count
proc ::isf::extend {starts count} {
    set period [mean_period $starts]
    while {[llength $starts] < $count} {
        lappend starts [expr {[lindex $starts end] + $period}]
    }
    return $starts
}

# Delay of every perturbed crossing after its reference crossing, as a list of
# {reference_time delay} sorted by time. Crossings of a phase pair when they
# lie within a quarter period. Only the first and last of either run may go
# unpaired, since a run's end can cut one of them off.
proc ::isf::delays {reference perturbed period} {
    set pairs {}
    dict for {name times} $reference {
        if {![dict exists $perturbed $name]} {
            error "perturbed run has no crossings of $name"
        }
        set moved [dict get $perturbed $name]
        set i 0
        set j 0
        while {$i < [llength $times] && $j < [llength $moved]} {
            set t [lindex $times $i]
            set u [lindex $moved $j]
            if {abs($u - $t) <= 0.25 * $period} {
                lappend pairs [list $t [expr {$u - $t}]]
                incr i
                incr j
            } elseif {$u < $t && $j == 0} {
                incr j
            } elseif {$t < $u && $i == 0} {
                incr i
            } else {
                error "$name crossing at [expr {min($t, $u)}] has no partner within a quarter period"
            }
        }
        if {[llength $times] - $i > 1 || [llength $moved] - $j > 1} {
            error "$name crossings after [expr {min([lindex $times $i], [lindex $moved $j])}] have no partners"
        }
    }
    if {[llength $pairs] == 0} {
        error "no crossings to compare"
    }
    return [lsort -real -index 0 $pairs]
}

# Settled phase shift in radians caused by each injection: the mean delay over
# the cycle that starts settle periods after it, less the mean delay over the
# cycle before it, both windows cut short where they would reach another
# injection. A later crossing is a negative phase shift.
proc ::isf::shifts {pairs injections period settle} {
    set pi [expr {acos(-1)}]
    set count [llength $injections]
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {[lindex $injections $k] - [lindex $injections [expr {$k - 1}]]}]
        if {$gap < ($settle + 0.5) * $period} {
            error "injection at [lindex $injections $k] comes within [expr {$settle + 0.5}] periods of the one before"
        }
    }
    set shifts {}
    for {set k 0} {$k < $count} {incr k} {
        set tau [lindex $injections $k]
        set from [expr {$tau - $period}]
        if {$k > 0} {
            set from [expr {max($from, [lindex $injections [expr {$k - 1}]] + $settle * $period)}]
        }
        set to [expr {$tau + ($settle + 1) * $period}]
        if {$k < $count - 1} {
            set to [expr {min($to, [lindex $injections [expr {$k + 1}]])}]
        }
        set before [window_mean $pairs $from $tau]
        set after [window_mean $pairs [expr {$tau + $settle * $period}] $to]
        lappend shifts [expr {-2.0 * $pi * ($after - $before) / $period}]
    }
    return $shifts
}

proc ::isf::window_mean {pairs from to} {
    set sum 0.0
    set count 0
    foreach pair $pairs {
        lassign $pair t delay
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + $delay}]
            incr count
        }
    }
    if {$count == 0} {
        error "no crossings between $from and $to"
    }
    return [expr {$sum / $count}]
}

# Flat list of cycle fractions and values moved on by half a cycle, for the
# other side of a differential stage
proc ::isf::half_cycle {pairs} {
    if {[llength $pairs] % 2} {
        error "half_cycle needs pairs of fraction and value, got [llength $pairs] items"
    }
    set result {}
    foreach {x h} $pairs {
        if {![string is double -strict $x] || $x < 0 || $x >= 1} {
            error "cycle fraction \"$x\" is not in \[0, 1)"
        }
        set moved [expr {$x + 0.5}]
        lappend result [expr {$moved >= 1.0 ? $moved - 1.0 : $moved}] $h
    }
    return $result
}

# Root-mean-square difference of two isf on the same grid, over the rms of
# the first
proc ::isf::rms_difference {measured other} {
    if {[llength $measured] != [llength $other] || [llength $measured] == 0} {
        error "rms difference needs two lists of equal length, one value at least"
    }
    set sum 0.0
    set norm 0.0
    foreach a $measured b $other {
        set sum [expr {$sum + ($a - $b) * ($a - $b)}]
        set norm [expr {$norm + $a * $a}]
    }
    if {$norm == 0} {
        error "rms difference against an isf that is zero everywhere"
    }
    return [expr {sqrt($sum / $norm)}]
}

# Mean over one cycle of a periodic function sampled at cycle fractions in
# [0, 1), by the trapezoid rule across the wrap from the last sample to the first
proc ::isf::cycle_mean {fractions values} {
    if {[llength $fractions] != [llength $values] || [llength $fractions] < 2} {
        error "cycle mean needs two samples at least and one value a fraction"
    }
    set pairs [lsort -real -index 0 [lmap x $fractions v $values {list $x $v}]]
    set first [lindex $pairs 0]
    lappend pairs [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]
    set sum 0.0
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs [expr {$i - 1}]] x0 v0
        lassign [lindex $pairs $i] x1 v1
        if {$x1 == $x0} {
            error "cycle fraction $x1 appears twice"
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($x1 - $x0)}]
    }
    return $sum
}

# One-sided frequency noise density in Hz^2/Hz at each offset, from devices
# given as dicts of fractions, isf (rad/C), thermal (A^2/Hz at each fraction)
# and flicker (one list a fraction, A^2/Hz at each offset). Thermal noise
# counts through the mean square of isf times its density, flicker through
# the square of the mean of isf times its amplitude, and stages identical
# devices add their power.
proc ::isf::frequency_noise {devices stages offsets} {
    set pi [expr {acos(-1)}]
    set total [lrepeat [llength $offsets] 0.0]
    foreach device $devices {
        foreach key {fractions isf thermal flicker} {
            if {![dict exists $device $key]} {
                error "device has no $key"
            }
        }
        set fractions [dict get $device fractions]
        set isf [dict get $device isf]
        set thermal [dict get $device thermal]
        set flicker [dict get $device flicker]
        set count [llength $fractions]
        if {[llength $isf] != $count || [llength $thermal] != $count || [llength $flicker] != $count} {
            error "device has [llength $isf] isf, [llength $thermal] thermal and [llength $flicker] flicker samples for $count fractions"
        }
        set white [cycle_mean $fractions [lmap h $isf s $thermal {expr {$h * $h * max($s, 0.0)}}]]
        for {set j 0} {$j < [llength $offsets]} {incr j} {
            set weighted {}
            foreach h $isf row $flicker {
                if {[llength $row] != [llength $offsets]} {
                    error "flicker row has [llength $row] values for [llength $offsets] offsets"
                }
                lappend weighted [expr {$h * sqrt(max([lindex $row $j], 0.0))}]
            }
            set slow [cycle_mean $fractions $weighted]
            lset total $j [expr {[lindex $total $j] + $stages * ($white + $slow * $slow) / (4.0 * $pi * $pi)}]
        }
    }
    return $total
}
