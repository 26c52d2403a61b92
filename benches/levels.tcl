# levels post: counts by sample clock, level errors, supply current and run cost

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {counts levels runstats edges logicpower figures} {
    source [file join $root scripts $script.tcl]
}

# The read after CLKS edge k holds the interval from edge k-2 to edge k-1.
# Level 0 settles over edges 2 to 3, so its five samples are read at edges 4 to 8.
set first_read 4
set level_count 5
set settling 1
set measured 4

# Window of the deck's supply current measure
set current_from 1.5648e-6
set current_to 13.772e-6

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set table [wrdata::read [file join $folder levels.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set counts [counts::window $samples $first_read [expr {$level_count * ($settling + $measured)}]]
    set result [levels::analyse $counts $level_count $settling $measured]
    set clocks [expr {[lindex [dict get $table columns] 0 end] * 2.048e6}]
    set cost [runstats::figures [file join $folder run.log] $clocks]

    # Analog current from the deck, logic current at the rings' mean rates
    set idd_analog [dict get [figures::read [file join $folder run.log] idd_ua] idd_ua]
    set rates {}
    foreach ring {CKP CKN} {
        set found [edges::count $table $ring -from $current_from -to $current_to]
        if {[dict get $found edges] < 10} {
            error "$ring has [dict get $found edges] rising edges in the current window"
        }
        lappend rates [dict get $found frequency]
    }
    set logic [logicpower::current $root [file join $folder logic_power] \
        $env(SIGNOFF_PROCESS) $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) {*}$rates]
    set idd_logic [dict get $logic idd_logic_ua]
} message]} {
    puts stderr "levels: $message"
    exit 1
}

puts "counts by level: $counts"
puts "level means: [dict get $result means]"
foreach name {errors min_step_counts max_residual_counts} {
    puts "$name = [dict get $result $name]"
}
puts [format "ring_p_mhz = %.4f" [expr {[lindex $rates 0] * 1e-6}]]
puts [format "ring_n_mhz = %.4f" [expr {[lindex $rates 1] * 1e-6}]]
puts [format "idd_analog_ua = %.4g" $idd_analog]
puts "logic Liberty: [file tail [dict get $logic liberty]]"
puts [format "idd_logic_ua = %.4g" $idd_logic]
puts [format "idd_ua = %.4g" [expr {$idd_analog + $idd_logic}]]
foreach {name value} $cost {
    puts [format "%s = %.4g" $name $value]
}
