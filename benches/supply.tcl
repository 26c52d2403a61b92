# supply: zero-input differential rest frequency at both supply ends, with the samplers held in reset

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {decks idleview template figures} {
    source [file join $root scripts $script.tcl]
}

set names {
    fdiff_low_mhz fdiff_high_mhz deviation_mhz shift_pct
    offset_low_counts offset_high_counts offset_low_pct offset_high_pct
    gain_p_counts gain_n_counts gain_mismatch_pct
}

proc fail {message} {
    puts stderr "supply: $message"
    exit 1
}

# first mode by default, channel_ff with "ff"
if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "ff")} {
    fail "usage: tclsh benches/supply.tcl ?ff?, run through signoff"
}
set mode [expr {[llength $argv] == 1 ? "ff" : "first"}]
set suffix [expr {$mode eq "ff" ? "_ff" : ""}]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# channel with idle samplers, from this run's own sampler netlist
if {[catch {
    set idle [join [list "* channel$suffix with its samplers held in reset, written by benches/supply.tcl" \
        [idleview::sampler [figures::text $env(SIGNOFF_NETLIST)]] \
        [idleview::readout [figures::text [file join $root spice readout$suffix.spice]] $mode] \
        [idleview::channel [figures::text [file join $root spice channel$suffix.spice]] $mode]] \n\n]
    set handle [open [file join $folder idle.spice] w]
    puts $handle $idle
    close $handle
} message]} {
    fail $message
}

set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @IDLE@ [file join $folder idle.spice]]
template::fill [file join $root benches supply.sp] [file join $folder supply.sp] $map

# same deck on channel_ff_idle, probes and kick moved to the sides of stage 0
if {$mode eq "ff" && [catch {
    set deck [idleview::ffdeck [figures::text [file join $folder supply.sp]]]
    set handle [open [file join $folder supply.sp] w]
    puts -nonewline $handle $deck
    close $handle
} message]} {
    fail $message
}

if {[catch {lindex [decks::run $folder supply] 0} log]} {
    fail $log
}

if {[catch {set values [figures::read $log $names]} message]} {
    fail $message
}
foreach name $names {
    puts "$name = [dict get $values $name]"
}
