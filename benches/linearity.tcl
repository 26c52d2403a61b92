# linearity: static transfer of transconductor and rings on transistors, and its harmonics

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model curves.tcl]
source [file join $root scripts linearity.tcl]

set levels {-0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2}
set amplitude 0.1
set degree 5

# Each level is its own run from the operating point. The window of four
# sample periods starts once the rings have settled from their start.
set settle 0.4e-6
set periods 4
set margin 60e-9

# At steps of at most 0.1 ns a ring reads about 1 kHz above a run at 0.05 ns
# and holds its frequency over four sample periods within 0.3 kHz
# (doc/failures/model-ring-points.md)
set options {-method trap -step 0.1e-9}

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

foreach {key value} $argv {
    if {$key ni {-method -step} || $value eq ""} {
        fail "usage: tclsh benches/linearity.tcl ?-method trap|gear? ?-step SECONDS?, run through signoff"
    }
    dict set options $key $value
}
set method [dict get $options -method]
set step [dict get $options -step]
if {$method ni {trap gear} || ![string is double -strict $step] || $step <= 0 || $step > 1e-9} {
    fail "method \"$method\" or step \"$step\" is not trap or gear with a step of at most 1 ns"
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder
    set window [expr {$periods * $curves::sample_period}]
    set stop [expr {$settle + $window + $margin}]

    set rows {}
    set k 0
    foreach level $levels {
        set map [concat [curves::common] [list @DIN@ $level @OPTIONS@ "klu method=$method" \
            @STEP@ $step @STOP@ $stop @TABLE@ level$k.txt]]
        template::fill [file join $root benches linearity.sp] [file join $folder level$k.sp] $map
        set channel [open [file join $folder level$k.sp] r]
        set text [read $channel]
        close $channel
        ringnoise::ngspice $folder level$k $text
        set wave [wrdata::read [file join $folder level$k.txt]]
        set frequencies {}
        foreach side {dp dn} {
            set crossings [dict get [edges::count $wave $side -from [expr {0.5 * $settle}] -low -0.05 -high 0.05] times]
            lappend frequencies [sndr::mean_frequency $crossings $settle [expr {$settle + $window}]]
        }
        lassign $frequencies fp fn
        lappend rows [list $level $fp $fn [expr {$fp - $fn}]]
        incr k
    }

    set fit [linearity::fit [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 3}] $degree]
    set result [linearity::harmonics $fit $amplitude]
    set gain [expr {([linearity::evaluate $fit 1e-3] - [linearity::evaluate $fit -1e-3]) / 2.0}]
} message]} {
    fail $message
}

puts [format "%10s %12s %12s %12s" level_mv fp_mhz fn_mhz fdiff_mhz]
foreach row $rows {
    lassign $row level fp fn fd
    puts [format "%10.1f %12.6f %12.6f %12.6f" [expr {$level * 1e3}] [expr {$fp * 1e-6}] [expr {$fn * 1e-6}] [expr {$fd * 1e-6}]]
}
puts [format "hd3_db = %.3f" [dict get $result hd3_db]]
puts [format "thd_db = %.3f" [dict get $result thd_db]]
puts [format "fundamental_mhz = %.5f" [expr {[dict get $result fundamental] * 1e-6}]]
puts [format "gain_khz_per_mv = %.4f" [expr {$gain * 1e-3}]]
puts [format "offset_khz = %.4f" [expr {[linearity::evaluate $fit 0] * 1e-3}]]
puts [format "fit_rms_khz = %.4f" [expr {[dict get $fit rms] * 1e-3}]]
puts [format "fit_residual_khz = %.4f" [expr {[dict get $fit worst] * 1e-3}]]
puts [format "cpu_s = %.1f" [curves::cpu_seconds]]
