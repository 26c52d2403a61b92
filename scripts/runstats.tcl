# Simulation cost from an ngspice log with rusage tranpoints trantime

namespace eval ::runstats {
    namespace export read
}

# Returns {timepoints seconds}. Each figure must appear exactly once, so a log
# of two transients or of none is refused rather than read wrongly.
proc ::runstats::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set points [regexp -all -inline -line {^\s*Transient timepoints\s*=\s*(\S+)\s*$} $text]
    set times [regexp -all -inline -line {^\s*Transient analysis time\s*=\s*(\S+)\s*$} $text]
    if {[llength $points] != 2 || [llength $times] != 2} {
        error "$path: expected one line each of transient timepoints and analysis time, found [expr {[llength $points] / 2}] and [expr {[llength $times] / 2}]"
    }
    set timepoints [lindex $points 1]
    set seconds [lindex $times 1]
    if {![string is entier -strict $timepoints] || $timepoints <= 0} {
        error "$path: transient timepoints \"$timepoints\" is not a positive whole number"
    }
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "$path: transient analysis time \"$seconds\" is not a positive number"
    }
    return [list $timepoints $seconds]
}

# Lines for a bench: milliseconds per timepoint and CPU seconds per sample clock
proc ::runstats::figures {path samples} {
    if {![string is double -strict $samples] || $samples <= 0} {
        error "sample clocks \"$samples\" is not a positive number"
    }
    lassign [read $path] timepoints seconds
    return [list ms_per_timepoint [expr {1000.0 * $seconds / $timepoints}] \
        cpu_s_per_sample [expr {$seconds / $samples}]]
}
