# Figures that an ngspice deck prints, and the lines that void its run

namespace eval ::figures {
    namespace export values read check void_line voiding_line text

    # One rule for every ngspice log: an error or fatal line, a failed measure
    # (either form), a step that became too small, or a co-simulator that lost
    # its ports, its binary or ran back in time. Icarus reports the last as a time reversal.
    # Verilator cannot tell, so d_cosim's own note that the analog time fell
    # behind the logic's is the only trace of it there.
    variable void_pattern {^\s*(error|fatal)|failed!|=\s*failed\s*$|timestep too small|mismatched XSPICE/co-simulator|failed to load simulation binary|cannot open shared library|time reversal|XSPICE time is behind vtime}
}

proc ::figures::text {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# First line of a log's text that voids its run, trimmed, or "" for none
proc ::figures::voiding_line {text} {
    variable void_pattern
    foreach line [split $text \n] {
        if {[regexp -nocase $void_pattern $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc ::figures::void_line {path} {
    return [voiding_line [text $path]]
}

# Fails on a log that a voiding line spoils
proc ::figures::check {path} {
    set line [void_line $path]
    if {$line ne ""} {
        error "$path: $line"
    }
}

# "name = value" lines of an ngspice log, for the names asked; each must
# appear exactly once, as a number
proc ::figures::values {path names} {
    set text [text $path]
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

# The same, from a log that no voiding line spoils
proc ::figures::read {path names} {
    check $path
    return [values $path $names]
}
