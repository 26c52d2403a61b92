# startup post: the later of both tails settled and both rings running

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {wrdata settle} {
    source [file join $root scripts $script.tcl]
}

# Tails within 3% of their operating point for good
set tolerance 0.03

if {[catch {
    set table [wrdata::read [file join $env(SIGNOFF_DIR) startup.txt]]
    set time [lindex [dict get $table columns] 0]
    set named {}
    foreach side {p n} {
        set target [lindex [wrdata::column $table tail${side}_target] 0]
        lappend named tail_$side [settle::band_entry $time [wrdata::column $table tail$side] $target $tolerance]
    }
    foreach side {p n} {
        lappend named ring_$side [settle::oscillation_start $time [wrdata::column $table ring$side]]
    }
    lassign [settle::latest $named] last t_start
} message]} {
    puts stderr "startup: $message"
    exit 1
}

foreach {name value} $named {
    puts [format "t_%s_us = %.4g" $name [expr {$value * 1e6}]]
}
puts "last to settle: $last"
puts [format "t_start_us = %.4g" [expr {$t_start * 1e6}]]
