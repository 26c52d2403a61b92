# smallinput: rings' frequency difference inside the whole channel against a reference run without the logic

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts decks drift figures runstats template} {
    source [file join $root scripts $script.tcl]
}

set fs 2.048e6
set ts [expr {1.0 / $fs}]
set edge0 100e-9

# The error is given in counts over 36 samples, where 2 counts are 8.1 kHz
set judged_samples 36

# Window of three whole sample periods from a quarter period after the first clock
# edge. Its ends stay clear of both clock edges, so the samplers' kicks fall inside it
# the same number of times in both runs.
set window_periods 3
set window_from [expr {$edge0 + 0.25 * $ts}]
set window_to [expr {$window_from + $window_periods * $ts}]
set stop [expr {$window_to + 1e-9}]

# Reset ends after the first clock edge and VALID is asserted on the fourth, whose
# word is read a fifth of a period later, inside the run
set first_valid 3
set read_fraction 0.2

proc fail {message} {
    puts stderr "smallinput: $message"
    exit 1
}

if {[llength $argv] != 0} {
    fail "usage: tclsh benches/smallinput.tcl, with the level in SIGNOFF_DIN"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
set din 0
if {[info exists env(SIGNOFF_DIN)]} {
    set din $env(SIGNOFF_DIN)
}
if {![string is double -strict $din] || abs($din) > 0.2} {
    fail "level \"$din\" is not a differential input within full scale, in volts"
}
set folder $env(SIGNOFF_DIR)
cd $folder

# Decks
# d_cosim finds the compiled logic through $ROOT, which signoff fills in for its own decks only
template::fill [file join $root spice logic.spice] [file join $folder logic.spice] [list {$ROOT} $root]
foreach {name template} {ref smallinput_ref chan smallinput_chan} {
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
        @LOGIC@ [file join $folder logic.spice] @DIN@ $din @TSTOP@ [format %.10e $stop] \
        @PHASES@ [file join $folder ${name}_phases.txt] @COUNTS@ [file join $folder counts.txt]]
    template::fill [file join $root benches $template.sp] [file join $folder $name.sp] $map
}

# Reference and channel side by side, one ngspice each
if {[catch {decks::run $folder {ref chan}} message]} {
    fail $message
}

if {[catch {
    foreach name {ref chan} {
        set rings($name) [drift::frequencies [wrdata::read [file join $folder ${name}_phases.txt]] $window_from $window_to]
        set cost($name) [runstats::read [file join $folder $name.log]]
    }
    set fdiff_reference [dict get $rings(ref) fdiff_hz]
    set fdiff_channel [dict get $rings(chan) fdiff_hz]
    set error [drift::expected [expr {$fdiff_channel - $fdiff_reference}] $judged_samples $fs]

    # A dead logic voids the run. VALID must be low in reset and high after it, and
    # the words must add up to the rings' difference within 3 counts, since each side
    # is quantised to a fourteenth of a cycle at both ends and its steps are not exactly even.
    set samples [counts::samples [wrdata::read [file join $folder counts.txt]] $env(SIGNOFF_VDD) $read_fraction]
    if {[lindex $samples 0 1]} {
        error "VALID is high during reset"
    }
    set counts [counts::window $samples $first_valid [expr {[llength $samples] - $first_valid}]]
    lassign [drift::compare $counts $fdiff_channel $fs] counted expected logic_error
    if {abs($logic_error) > 3} {
        error "the logic counted $counted over [llength $counts] samples where the channel's rings give [format %.2f $expected]"
    }
} message]} {
    fail $message
}

puts [format "din_mv = %.4g" [expr {$din * 1e3}]]
puts [format "fdiff_channel_khz = %.6g" [expr {$fdiff_channel / 1e3}]]
puts [format "fdiff_reference_khz = %.6g" [expr {$fdiff_reference / 1e3}]]
puts [format "fp_mhz = %.6g" [expr {[dict get $rings(chan) fp_hz] / 1e6}]]
puts [format "fn_mhz = %.6g" [expr {[dict get $rings(chan) fn_hz] / 1e6}]]
puts [format "cycles_p = %d" [dict get $rings(chan) cycles_p]]
puts [format "error_counts = %.4g" [expr {abs($error)}]]
puts "counts: $counts"
puts [format "counted = %d" $counted]
puts [format "counted_expected = %.4g" $expected]

# offset before correction at zero input, counts a sample, from the reference
if {$din == 0} {
    puts [format "offset_counts = %.4g" [expr {14.0 * $fdiff_reference / $fs}]]
}
foreach name {ref chan} {
    lassign $cost($name) points seconds
    puts [format "%s_timepoints = %d" $name $points]
    puts [format "%s_cpu_s = %.4g" $name $seconds]
}
puts [format "ms_per_timepoint = %.4g" [expr {1000.0 * [lindex $cost(chan) 1] / [lindex $cost(chan) 0]}]]
puts [format "cpu_min = %.4g" [expr {([lindex $cost(ref) 1] + [lindex $cost(chan) 1]) / 60.0}]]
