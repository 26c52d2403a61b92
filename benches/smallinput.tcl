# smallinput: channel counts at small constant inputs against the rings' own frequency difference

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts drift runstats} {
    source [file join $root scripts $script.tcl]
}

set fs 2.048e6
set window 36

# Windows of 36 reads: level 0 from edge 4, level 1 from edge 43 (step at edge 40)
set modes {
    levels {levels {0.2e-3 1e-3} first {4 43} clocks 79}
    zero   {levels {0}           first {4}    clocks 40}
}

proc fail {message} {
    puts stderr "smallinput: $message"
    exit 1
}

proc fill {template path map} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}

# An error line or a co-simulator that lost its ports voids the run
proc ngspice {folder deck log} {
    set path [file join $folder $log]
    if {[catch {exec ngspice -b [file join $folder $deck] > $path 2>@1} message]} {
        fail "ngspice $deck failed, see $path: [lindex [split $message \n] end]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|mismatched XSPICE/co-simulator|time reversal} $line]} {
            fail "ngspice $deck: [string trim $line] (see $path)"
        }
    }
}

if {[llength $argv] != 1 || ![dict exists $modes [lindex $argv 0]]} {
    fail "usage: tclsh benches/smallinput.tcl levels|zero"
}
set mode [dict get $modes [lindex $argv 0]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
cd $folder
set levels [dict get $mode levels]
set din1 [lindex $levels end]
set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
    @LOGIC@ [file join $folder logic.spice] \
    @LEVELS@ $levels @DIN0@ [lindex $levels 0] @DIN1@ $din1 @CLOCKS@ [dict get $mode clocks]]

# reference: rings and transconductor alone, at tolerances that hold their relative phase
fill [file join $root benches smallinput_ref.sp] [file join $folder ref.sp] $map
ngspice $folder ref.sp ref.log
set names {}
for {set k 0} {$k < [llength $levels]} {incr k} {
    lappend names fdiff_hz_$k fp_hz_$k fn_hz_$k
}
if {[catch {drift::figures [file join $folder ref.log] $names} reference]} {
    fail $reference
}

# whole channel with its logic, at the channel benches' tolerances; d_cosim finds
# the compiled logic through $ROOT, which signoff fills in for its own decks only
fill [file join $root spice logic.spice] [file join $folder logic.spice] [list {$ROOT} $root]
fill [file join $root benches smallinput_chan.sp] [file join $folder chan.sp] $map
ngspice $folder chan.sp chan.log
if {[catch {
    set table [wrdata::read [file join $folder counts.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set cost [runstats::figures [file join $folder chan.log] [dict get $mode clocks]]
} message]} {
    fail $message
}

set worst 0
set k 0
foreach din $levels first [dict get $mode first] {
    if {[catch {
        set counts [counts::window $samples $first $window]
        lassign [drift::compare $counts [dict get $reference fdiff_hz_$k] $fs] sum expected error
    } message]} {
        fail "level $k: $message"
    }
    puts "counts at level $k: $counts"
    puts [format "din_mv_%d = %.4g" $k [expr {$din * 1e3}]]
    puts [format "fdiff_khz_%d = %.5g" $k [expr {[dict get $reference fdiff_hz_$k] / 1e3}]]
    puts [format "expected_counts_%d = %.4g" $k $expected]
    puts [format "counted_%d = %d" $k $sum]
    puts [format "error_counts_%d = %.4g" $k $error]
    if {abs($error) > $worst} {
        set worst [expr {abs($error)}]
    }
    incr k
}
puts [format "error_counts = %.4g" $worst]

# offset before correction, counts a sample, from the reference and from the channel
if {[lindex $argv 0] eq "zero"} {
    puts [format "offset_counts = %.4g" [expr {14.0 * [dict get $reference fdiff_hz_0] / $fs}]]
    puts [format "channel_offset_counts = %.4g" [expr {$sum / double($window)}]]
}
foreach {name value} $cost {
    puts [format "%s = %.4g" $name $value]
}
