# Step and residual errors of the output counts over rising DC levels

source [file join [file dirname [file normalize [info script]]] counts.tcl]

namespace eval ::levels {
    namespace export analyse
}

# The counts hold the levels one after the other, each with its settling samples
# first. A step is the rise of one level's mean over the one before, and a
# residual is a measured sample less its level's mean.
proc ::levels::analyse {counts {level_count 5} {settling 1} {measured 4} {min_step 8} {max_residual 6}} {
    foreach {name value} [list levels $level_count "settling samples" $settling "measured samples" $measured] {
        if {![string is entier -strict $value] || $value < 0} {
            error "$name \"$value\" is not a whole number"
        }
    }
    if {$level_count < 2 || $measured < 1} {
        error "need at least two levels and one measured sample a level"
    }
    foreach count $counts {
        if {![string is entier -strict $count]} {
            error "count \"$count\" is not an integer"
        }
    }
    set per_level [expr {$settling + $measured}]
    set expected [expr {$level_count * $per_level}]
    if {[llength $counts] != $expected} {
        error "[llength $counts] counts, expected $level_count levels of $per_level samples ($expected)"
    }

    # Level means
    set means {}
    for {set level 0} {$level < $level_count} {incr level} {
        set first [expr {$level * $per_level + $settling}]
        set samples [lrange $counts $first [expr {$first + $measured - 1}]]
        lappend means [expr {[tcl::mathop::+ {*}$samples] / double($measured)}]
    }

    # Steps and residuals
    set errors 0
    set steps {}
    for {set level 1} {$level < $level_count} {incr level} {
        set step [expr {[lindex $means $level] - [lindex $means [expr {$level - 1}]]}]
        lappend steps $step
        if {$step < $min_step} {
            incr errors
        }
    }
    set residuals {}
    for {set level 0} {$level < $level_count} {incr level} {
        set first [expr {$level * $per_level + $settling}]
        foreach sample [lrange $counts $first [expr {$first + $measured - 1}]] {
            set residual [expr {$sample - [lindex $means $level]}]
            lappend residuals $residual
            if {abs($residual) > $max_residual} {
                incr errors
            }
        }
    }
    set worst 0.0
    foreach residual $residuals {
        set worst [expr {max($worst, abs($residual))}]
    }

    return [dict create errors $errors means $means steps $steps residuals $residuals \
        min_step_counts [tcl::mathfunc::min {*}$steps] max_residual_counts $worst]
}

# Command line: levels.tcl COUNTS ?LEVELS SETTLING MEASURED?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 && [llength $::argv] != 4} {
        puts stderr "usage: tclsh levels.tcl COUNTS ?LEVELS SETTLING MEASURED?"
        exit 2
    }
    if {[catch {
        set result [levels::analyse [counts::load [lindex $::argv 0]] {*}[lrange $::argv 1 end]]
    } message]} {
        puts stderr "levels: $message"
        exit 1
    }
    puts "errors = [dict get $result errors]"
    puts [format "min_step_counts = %.2f" [dict get $result min_step_counts]]
    puts [format "max_residual_counts = %.2f" [dict get $result max_residual_counts]]
}
