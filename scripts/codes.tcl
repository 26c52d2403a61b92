# Sampler decisions against the sign of the phase differences, and sampler offsets

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::codes {
    namespace export check offsets
}

# Columns NAME0, NAME1, ... of a table, as many as it holds
proc ::codes::series {table name} {
    set found {}
    for {set k 0} {1} {incr k} {
        if {[catch {wrdata::column $table $name$k} values]} {
            break
        }
        lappend found $values
    }
    return $found
}

# Times at which a column rises through a level
proc ::codes::rising {time values level} {
    set times {}
    set count [llength $values]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $values [expr {$i - 1}]] < $level && [lindex $values $i] >= $level} {
            lappend times [wrdata::crossing $time $values $i $level]
        }
    }
    return $times
}

proc ::codes::first_index {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Time from t until the lower of two sense nodes falls below a level, or -1
# when it does not before t_end
proc ::codes::decision {time plus minus t t_end level} {
    set count [llength $time]
    for {set i [first_index $time $t]} {$i < $count} {incr i} {
        set now [lindex $time $i]
        if {$now > $t_end} {
            break
        }
        set lower [expr {min([lindex $plus $i], [lindex $minus $i])}]
        if {$lower < $level} {
            if {$i == 0 || $now == $t} {
                return 0.0
            }
            set previous [expr {min([lindex $plus [expr {$i - 1}]], [lindex $minus [expr {$i - 1}]])}]
            set fraction [expr {$previous == $lower ? 1.0 : ($previous - $level) / ($previous - $lower)}]
            set crossed [expr {[lindex $time [expr {$i - 1}]] + $fraction * ($now - [lindex $time [expr {$i - 1}]])}]
            return [expr {max(0.0, $crossed - $t)}]
        }
    }
    return -1
}

proc ::codes::require_phases {table phases names} {
    set count [llength $phases]
    if {$count < 2} {
        error "[dict get $table path]: fewer than two phase columns (ph0, ph1, ...)"
    }
    foreach name $names {
        if {[llength [series $table $name]] != $count} {
            error "[dict get $table path]: $count phase columns but not as many $name columns"
        }
    }
}

# Sampler k compares phase k with phase k+1 (the last with phase 0) at every
# rising CLKS edge that has read_delay of data after it. A bit counts when its
# phase difference is more than margin times the swing of s0 from zero. It is
# wrong when the output d_k at the read disagrees with the sign, or when its
# sense nodes xp_k, xn_k never fell below VDD/2 before the read.
proc ::codes::check {table {read_delay 400e-9} {margin 0.1}} {
    set path [dict get $table path]
    set time [lindex [dict get $table columns] 0]
    set supply [wrdata::column $table vdd]
    set clock [wrdata::column $table clks]
    set source [wrdata::column $table s0]
    set phases [series $table ph]
    require_phases $table $phases {d xp xn}
    set outputs [series $table d]
    set plus [series $table xp]
    set minus [series $table xn]
    set count [llength $phases]

    set half [expr {[lindex $supply 0] / 2.0}]
    if {$half <= 0} {
        error "$path: supply [lindex $supply 0] V is not positive"
    }
    set swing [expr {[tcl::mathfunc::max {*}$source] - [tcl::mathfunc::min {*}$source]}]
    if {$swing <= 0} {
        error "$path: s0 does not swing"
    }
    set t_end [lindex $time end]
    set edges {}
    foreach edge [rising $time $clock $half] {
        if {$edge + $read_delay <= $t_end} {
            lappend edges $edge
        }
    }
    if {[llength $edges] == 0} {
        error "$path: no rising CLKS edge with [expr {$read_delay * 1e9}] ns of data after it"
    }

    set errors 0
    set checked 0
    set decide 0.0
    set resolve 0.0
    set wrong {}
    set sample 0
    foreach edge $edges {
        set t_read [expr {$edge + $read_delay}]
        for {set k 0} {$k < $count} {incr k} {
            set next [expr {($k + 1) % $count}]
            set difference [expr {[wrdata::value_at $time [lindex $phases $k] $edge] - [wrdata::value_at $time [lindex $phases $next] $edge]}]
            set bit [expr {[wrdata::value_at $time [lindex $outputs $k] $t_read] > $half}]
            set delay [decision $time [lindex $plus $k] [lindex $minus $k] $edge $t_read $half]
            set undecided [expr {$delay < 0}]
            if {$undecided} {
                set delay $read_delay
            }
            set resolve [expr {max($resolve, $delay)}]
            if {abs($difference) <= $margin * $swing} {
                continue
            }
            incr checked
            set decide [expr {max($decide, $delay)}]
            if {$undecided || $bit != ($difference > 0)} {
                incr errors
                lappend wrong [list $sample $k $difference $bit $delay]
            }
        }
        incr sample
    }
    return [dict create code_errors $errors code_bits_checked $checked \
        code_bits [expr {$count * [llength $edges]}] t_decide_ns [expr {$decide * 1e9}] \
        t_resolve_ns [expr {$resolve * 1e9}] wrong $wrong]
}

# Offset of each sampler from a slow ramp of its input difference dv_k, one
# decision d_k a CLKS edge, read read_delay after the edge. A sampler must end
# at the other level than it started, towards the sign of its difference. Where
# its decisions go back and forth before they settle, the band runs from the
# first change to the last, each taken halfway between two edges, and the
# threshold is the middle of the band. The shift of the state boundary is the
# offset over the phase-difference change in one state, the column state_volts.
proc ::codes::offsets {table {read_delay 5e-9}} {
    set path [dict get $table path]
    set time [lindex [dict get $table columns] 0]
    set supply [wrdata::column $table vdd]
    set clock [wrdata::column $table clks]
    set per_state [lindex [wrdata::column $table state_volts] 0]
    set differences [series $table dv]
    set outputs [series $table d]
    set count [llength $differences]
    if {$count == 0 || [llength $outputs] != $count} {
        error "$path: need columns dv0, d0, ... in equal numbers"
    }
    if {$per_state <= 0} {
        error "$path: state_volts $per_state is not positive"
    }
    set half [expr {[lindex $supply 0] / 2.0}]
    set t_end [lindex $time end]
    set edges {}
    foreach edge [rising $time $clock $half] {
        if {$edge + $read_delay <= $t_end} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "$path: fewer than two rising CLKS edges"
    }

    set offset_list {}
    set band_list {}
    for {set k 0} {$k < $count} {incr k} {
        set bits {}
        set values {}
        foreach edge $edges {
            lappend values [wrdata::value_at $time [lindex $differences $k] $edge]
            lappend bits [expr {[wrdata::value_at $time [lindex $outputs $k] [expr {$edge + $read_delay}]] > $half}]
        }
        set flips 0
        for {set i 1} {$i < [llength $bits]} {incr i} {
            if {[lindex $bits $i] != [lindex $bits [expr {$i - 1}]]} {
                incr flips
            }
        }
        set first_bit [lindex $bits 0]
        set last_bit [lindex $bits end]
        if {$first_bit == $last_bit} {
            error "$path: sampler $k flips $flips times over the ramp and ends where it started"
        }
        set rises [expr {[lindex $values end] > [lindex $values 0]}]
        if {$last_bit != $rises} {
            error "$path: sampler $k reads [expr {$last_bit ? "1 as its difference falls" : "0 as its difference rises"}], so its sign is swapped"
        }
        set first [lsearch -exact $bits $last_bit]
        set last [expr {[lsearch -exact [lreverse $bits] $first_bit]}]
        set last [expr {[llength $bits] - 1 - $last}]
        set low [expr {([lindex $values [expr {$first - 1}]] + [lindex $values $first]) / 2.0}]
        set high [expr {([lindex $values $last] + [lindex $values [expr {$last + 1}]]) / 2.0}]
        lappend offset_list [expr {($low + $high) / 2.0}]
        lappend band_list [expr {abs($high - $low)}]
    }
    set shifts {}
    foreach offset $offset_list {
        lappend shifts [expr {$offset / $per_state}]
    }
    return [dict create offsets $offset_list shifts $shifts bands $band_list]
}
