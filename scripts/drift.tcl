# Channel counts against the rings' own frequency difference

namespace eval ::drift {
    namespace export expected compare figures
}

# Counts that a frequency difference adds up to over a window of sample
# clocks, at 14 phase states a ring cycle
proc ::drift::expected {fdiff_hz samples fs_hz} {
    foreach {name value} [list "frequency difference" $fdiff_hz "window" $samples "sample rate" $fs_hz] {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$samples < 1 || $fs_hz <= 0} {
        error "a window of $samples samples at $fs_hz Hz is empty"
    }
    return [expr {14.0 * $fdiff_hz * $samples / $fs_hz}]
}

# Sum of a window of counts against the expected sum, as {sum expected error}
proc ::drift::compare {counts fdiff_hz fs_hz} {
    if {[llength $counts] == 0} {
        error "no counts in the window"
    }
    set sum 0
    foreach count $counts {
        if {![string is entier -strict $count]} {
            error "count \"$count\" is not an integer"
        }
        incr sum $count
    }
    set expected [expected $fdiff_hz [llength $counts] $fs_hz]
    return [list $sum $expected [expr {$sum - $expected}]]
}

# "name = value" lines of an ngspice log, for the names asked; each must
# appear exactly once, as a number
proc ::drift::figures {path names} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    foreach name $names {
        set hits [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $hits] != 2} {
            error "$path: expected one line of $name, found [expr {[llength $hits] / 2}]"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} {
            error "$path: $name \"$value\" is not a number"
        }
        dict set result $name $value
    }
    return $result
}
