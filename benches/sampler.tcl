# sampler posts: code check of the sampler bench, offsets of the offset bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]

set mode [lindex [concat $argv codes] 0]
if {[catch {
    set folder $env(SIGNOFF_DIR)
    switch -- $mode {
        codes {
            set result [codes::check [wrdata::read [file join $folder codes.txt]]]
        }
        offsets {
            set result [codes::offsets [wrdata::read [file join $folder offsets.txt]]]
        }
        default {
            error "unknown mode \"$mode\", expected codes or offsets"
        }
    }
} message]} {
    puts stderr "sampler: $message"
    exit 1
}

if {$mode eq "codes"} {
    foreach bit [dict get $result wrong] {
        lassign $bit sample k difference read delay
        puts [format "wrong bit: sample %d, sampler %d, difference %.1f mV, read %d, decided after %.3f ns" \
            $sample $k [expr {$difference * 1e3}] $read [expr {$delay * 1e9}]]
    }
    foreach name {code_errors code_bits_checked code_bits} {
        puts "$name = [dict get $result $name]"
    }
    foreach name {t_decide_ns t_resolve_ns} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
} else {
    set k 0
    foreach offset [dict get $result offsets] shift [dict get $result shifts] band [dict get $result bands] {
        puts [format "offset_mv_%d = %.4g" $k [expr {$offset * 1e3}]]
        puts [format "boundary_shift_states_%d = %.4g" $k $shift]
        puts [format "decision_band_mv_%d = %.4g" $k [expr {$band * 1e3}]]
        incr k
    }
    set worst 0.0
    foreach shift [dict get $result shifts] {
        set worst [expr {max($worst, abs($shift))}]
    }
    set widest 0.0
    foreach band [dict get $result bands] {
        set widest [expr {max($widest, $band)}]
    }
    puts [format "boundary_shift_max_states = %.4g" $worst]
    puts [format "decision_band_max_mv = %.4g" [expr {$widest * 1e3}]]
}
