# ramp: moving-sum monotonicity of the whole channel over a slow full-scale ramp

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts decks figures ramp runstats template} {
    source [file join $root scripts $script.tcl]
}

# The ramp is simulated in two parts side by side, each a whole channel from
# reset, so that the longest run is about half the ramp. A part starts SHIFT
# samples into the ramp and reads its counts at its own edges 5 onwards, as
# the whole ramp did. The parts overlap by ten reads, so every step of a
# moving sum up to K = 10 lies in one of them.
set first_read 5
set ramp_samples 100
set parts {
    part1 {shift 0  reads 53}
    part2 {shift 43 reads 57}
}

proc fail {message} {
    puts stderr "ramp: $message"
    exit 1
}

if {[llength $argv] != 0} {
    fail "usage: tclsh benches/ramp.tcl, run through signoff"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set last 0
dict for {name part} $parts {
    set last [expr {max($last, [dict get $part shift] + [dict get $part reads])}]
}
if {$last != $ramp_samples} {
    fail "the parts read $last samples of the ramp, not $ramp_samples"
}

# d_cosim finds the compiled logic through $ROOT, which signoff fills in for its own decks only
template::fill [file join $root spice logic.spice] [file join $folder logic.spice] [list {$ROOT} $root]

# Both parts at once, one ngspice each
dict for {name part} $parts {
    set clocks [expr {$first_read + [dict get $part reads]}]
    dict set parts $name clocks $clocks
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
        @LOGIC@ [file join $folder logic.spice] @SHIFT@ [dict get $part shift] @CLOCKS@ $clocks \
        @DATA@ [file join $folder $name.txt]]
    template::fill [file join $root benches ramp_part.sp] [file join $folder $name.sp] $map
}
if {[catch {decks::run $folder [dict keys $parts]} message]} {
    fail $message
}

if {[catch {
    set pieces {}
    set timepoints 0
    set seconds 0.0
    dict for {name part} $parts {
        set table [wrdata::read [file join $folder $name.txt]]
        set samples [counts::samples $table $env(SIGNOFF_VDD)]
        lappend pieces [list [dict get $part shift] [counts::window $samples $first_read [dict get $part reads]]]
        lassign [runstats::read [file join $folder $name.log]] points time
        incr timepoints $points
        set seconds [expr {$seconds + $time}]
    }
    set result [ramp::analyse_parts $pieces]
} message]} {
    fail $message
}

foreach piece $pieces {
    puts "counts from [lindex $piece 0]: [lindex $piece 1]"
}
foreach name {non_rising k_samples} {
    puts "$name = [dict get $result $name]"
}
set simulated 0
dict for {name part} $parts {
    incr simulated [dict get $part clocks]
}
puts [format "ms_per_timepoint = %.4g" [expr {1000.0 * $seconds / $timepoints}]]
puts [format "cpu_s_per_sample = %.4g" [expr {$seconds / $simulated}]]
puts [format "cpu_min = %.4g" [expr {$seconds / 60.0}]]
