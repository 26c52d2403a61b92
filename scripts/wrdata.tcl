# Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames

namespace eval ::wrdata {
    namespace export read column crossing value_at
}

# Table of one file: its vector names and one list of numbers for each column
proc ::wrdata::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path: header has fewer than two vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: the first line holds numbers, not vector names (set wr_vecnames before wrdata)"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: vector names repeat, so the file was not written with wr_singlescale"
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $row_number has [llength $fields] fields, the header names $width"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: line $row_number: \"$field\" is not a number"
            }
            lset columns $i end+1 $field
            incr i
        }
    }
    if {$row_number < 3} {
        error "$path: header but fewer than two rows of data"
    }

    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "$path: the scale in the first column goes back at line [expr {$i + 2}]"
        }
    }
    return [dict create path $path names $names columns $columns]
}

# Column by vector name, matched without case, without v( ) and without the
# instance path, so out0, v(out0) and v(xlogic.out0) all match OUT0
proc ::wrdata::column {table name} {
    set wanted [string tolower $name]
    set found {}
    set i 0
    foreach vector [dict get $table names] {
        set base [string tolower $vector]
        regexp {^v\((.*)\)$} $base -> base
        set base [lindex [split $base .] end]
        if {$base eq $wanted} {
            lappend found $i
        }
        incr i
    }
    set path [dict get $table path]
    if {[llength $found] == 0} {
        error "$path: no vector named $name"
    }
    if {[llength $found] > 1} {
        error "$path: more than one vector matches $name"
    }
    return [lindex [dict get $table columns] [lindex $found 0]]
}

# Interpolated value of a column at time t, or an error outside the data
proc ::wrdata::value_at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error "time $t lies outside the data"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time at which a column crosses a level between rows i-1 and i
proc ::wrdata::crossing {time values i level} {
    set t0 [lindex $time [expr {$i - 1}]]
    set t1 [lindex $time $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
}
