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

if {[llength $argv] != 0} {
    fail "usage: tclsh benches/supply.tcl, run through signoff"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# channel with idle samplers, from this run's own sampler netlist
if {[catch {
    set idle [join [list "* channel with its samplers held in reset, written by benches/supply.tcl" \
        [idleview::sampler [figures::text $env(SIGNOFF_NETLIST)]] \
        [idleview::readout [figures::text [file join $root spice readout.spice]]] \
        [idleview::channel [figures::text [file join $root spice channel.spice]]]] \n\n]
    set handle [open [file join $folder idle.spice] w]
    puts $handle $idle
    close $handle
} message]} {
    fail $message
}

set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @IDLE@ [file join $folder idle.spice]]
template::fill [file join $root benches supply.sp] [file join $folder supply.sp] $map
if {[catch {lindex [decks::run $folder supply] 0} log]} {
    fail $log
}

if {[catch {set values [figures::read $log $names]} message]} {
    fail $message
}
foreach name $names {
    puts "$name = [dict get $values $name]"
}
