# Monotonicity of the output counts over a slow ramp

source [file join [file dirname [file normalize [info script]]] counts.tcl]

namespace eval ::ramp {
    namespace export analyse
}

# The K-sample moving sum takes out most of the shaped quantisation error. K is
# the least length whose moving sum rises by more than min_mean_step on average,
# and a step of that sum that is zero or negative fails to rise.
proc ::ramp::analyse {counts {min_mean_step 5}} {
    foreach count $counts {
        if {![string is entier -strict $count]} {
            error "count \"$count\" is not an integer"
        }
    }
    if {![string is double -strict $min_mean_step]} {
        error "mean step \"$min_mean_step\" is not a number"
    }
    set n [llength $counts]
    if {$n < 3} {
        error "$n counts, a ramp needs at least three"
    }

    # Least K
    # The mean step of the K-sample moving sum is its total rise over n - K steps.
    set length 0
    set best_mean {}
    for {set k 1} {$k < $n} {incr k} {
        set rise [expr {[tcl::mathop::+ {*}[lrange $counts end-[expr {$k - 1}] end]] \
                      - [tcl::mathop::+ {*}[lrange $counts 0 [expr {$k - 1}]]]}]
        set mean [expr {double($rise) / ($n - $k)}]
        if {$best_mean eq "" || $mean > $best_mean} {
            set best_mean $mean
        }
        if {$mean > $min_mean_step} {
            set length $k
            break
        }
    }
    if {$length == 0} {
        error [format "no moving sum of the %d counts rises by more than %s counts a step on average (best %.2f)" \
            $n $min_mean_step $best_mean]
    }

    # Steps of the moving sum, each the newest sample less the oldest
    set non_rising 0
    set steps {}
    for {set i 0} {$i + $length < $n} {incr i} {
        set step [expr {[lindex $counts [expr {$i + $length}]] - [lindex $counts $i]}]
        lappend steps $step
        if {$step <= 0} {
            incr non_rising
        }
    }
    return [dict create k_samples $length non_rising $non_rising steps $steps mean_step $best_mean]
}

# Command line: ramp.tcl COUNTS
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh ramp.tcl COUNTS"
        exit 2
    }
    if {[catch {set result [ramp::analyse [counts::load [lindex $::argv 0]]]} message]} {
        puts stderr "ramp: $message"
        exit 1
    }
    puts "non_rising = [dict get $result non_rising]"
    puts "k_samples = [dict get $result k_samples]"
}
