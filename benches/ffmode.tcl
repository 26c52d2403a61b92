# A first-mode channel deck run on channel_ff, then judged by the first mode's own post script

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {ffdeck decks figures template} {
    source [file join $root scripts $script.tcl]
}

proc fail {message} {
    puts stderr "ffmode: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh benches/ffmode.tcl DECK POST, with benches/DECK.sp and benches/POST run through signoff"
}
lassign $argv deck post
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
foreach path [list [file join $root benches $deck.sp] [file join $root benches $post]] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root spice channel_ff.spice]]
    set text [figures::text [file join $root benches $deck.sp]]
    if {[regexp -line {^\s*\.include\s+\S*logic\.spice\s*$} $text]} {
        template::fill [file join $root spice logic.spice] [file join $folder logic.spice] [list {$ROOT} $root]
        lappend includes [file join $folder logic.spice]
    }
    set text [ffdeck::convert $text $includes]

    # a step bound given to the run overrides the deck's own, as signoff does for plain decks
    if {[info exists env(SIGNOFF_TMAX)]} {
        append text "\n.param tmax=$env(SIGNOFF_TMAX)\n"
    }
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
    decks::run $folder run
} message]} {
    fail $message
}

# the post script prints the bench's figures from the run's own files
if {[catch {exec tclsh [file join $root benches $post] >@ stdout 2>@ stderr} message]} {
    fail "$post: $message"
}
