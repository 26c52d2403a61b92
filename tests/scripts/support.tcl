# Helpers shared by the tests of the measurement scripts

namespace eval support {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build tests scripts]
    file mkdir $scratch
}

proc support::path {name} {
    variable scratch
    return [file join $scratch $name]
}

proc support::case {name} {
    variable root
    return [file join $root tests cases $name]
}

proc support::write {name text} {
    set path [path $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A wrdata file in ngspice's layout from a list of names and one list a column
proc support::write_wrdata {name names columns} {
    set text ""
    foreach vector $names {
        append text [format " %-16s" $vector]
    }
    append text \n
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        foreach column $columns {
            append text [format " %.8e " [lindex $column $i]]
        }
        append text \n
    }
    return [write $name $text]
}

# Piecewise-linear waveform sampled on a time grid, from {time value} corners
proc support::pwl {grid corners} {
    set values {}
    set j 0
    set last [expr {[llength $corners] / 2 - 1}]
    foreach t $grid {
        while {$j < $last - 1 && [lindex $corners [expr {2 * ($j + 1)}]] <= $t} {
            incr j
        }
        set t0 [lindex $corners [expr {2 * $j}]]
        set v0 [lindex $corners [expr {2 * $j + 1}]]
        set t1 [lindex $corners [expr {2 * $j + 2}]]
        set v1 [lindex $corners [expr {2 * $j + 3}]]
        if {$t <= $t0} {
            lappend values $v0
        } elseif {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

proc support::grid {stop step} {
    set grid {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$i * $step}]
    }
    return $grid
}

# Runs a script's command line and returns its exit code, output and error text
proc support::run {script args} {
    variable root
    set command [list [info nameofexecutable] [file join $root scripts $script] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    set status 0
    if {$code} {
        set status 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}
