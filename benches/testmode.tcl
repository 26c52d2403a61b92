# testmode post: scanned counts against the ring clocks' edges, and run cost

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {testmode runstats figures} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    figures::check [file join $folder run.log]
    set table [wrdata::read [file join $folder testmode.txt]]
    set result [testmode::analyse $table $env(SIGNOFF_VDD)]
    set clocks [expr {[lindex [dict get $table columns] 0 end] * 2.048e6}]
    set cost [runstats::figures [file join $folder run.log] $clocks]
} message]} {
    puts stderr "testmode: $message"
    exit 1
}

puts [testmode::lines $result]
foreach {name value} $cost {
    puts [format "%s = %.4g" $name $value]
}
