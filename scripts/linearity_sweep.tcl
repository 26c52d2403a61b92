# Static THD on transistors against the model's THD, a corner at a time (make linearity)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

set config benches/linearity.toml
set tolerance_db 3.0

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

set jobs 1
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        fail "-j \"$jobs\" must be 1 or 2"
    }
}
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/linearity_sweep.tcl ?-j 1|2? BUILD_FOLDER CORNER..."
}
set build [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]
file mkdir $build
cd $root

# Both benches at every corner; signoff sim stops at the first that fails
foreach bench {linearity model} {
    set started [clock seconds]
    if {[catch {exec signoff sim $config $bench --corner [join $corners ,] -j $jobs \
            --out [file join $build $bench] 2>@1} message]} {
        fail "signoff sim $bench failed: $message"
    }
    puts $message
    puts "$bench: [expr {[clock seconds] - $started}] s of wall time\n"
}

set sweep_names {hd3_db thd_db gain_khz_per_mv fit_rms_khz fit_residual_khz cpu_s}
set model_names {sndr_db snr_db thd_db fit_rms_khz fit_residual_khz cpu_s}
set rows {}
set worst 0.0
foreach corner $corners {
    if {[catch {
        set sweep [figures::values [file join $build linearity spec linearity $corner command.log] $sweep_names]
        set model [figures::values [file join $build model spec model $corner command.log] $model_names]
    } message]} {
        fail "$corner: $message"
    }
    set difference [expr {[dict get $model thd_db] - [dict get $sweep thd_db]}]
    set worst [expr {max($worst, abs($difference))}]
    lappend rows [list $corner [dict get $model sndr_db] [dict get $model snr_db] [dict get $model thd_db] \
        [dict get $sweep hd3_db] [dict get $sweep thd_db] $difference \
        [dict get $model fit_rms_khz] [dict get $model fit_residual_khz] \
        [dict get $sweep fit_rms_khz] [dict get $sweep fit_residual_khz] \
        [expr {[dict get $model cpu_s] / 60.0}] [expr {[dict get $sweep cpu_s] / 60.0}]]
}

puts "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, a 100 mV peak tone (-6 dBFS)"
puts "| Corner | Model SNDR (dB) | Model SNR (dB) | Model THD (dB) | Sweep HD3 (dB) | Sweep THD (dB) | Model - sweep (dB) | Model ring fit, rms and worst (kHz) | Sweep fit, rms and worst (kHz) | CPU, model and sweep (min) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f, %.3f | %.3f, %.3f | %.1f, %.1f |" {*}$row]
}
if {$worst > $tolerance_db} {
    fail [format "model and sweep THD differ by up to %.2f dB, more than %.1f dB" $worst $tolerance_db]
}
puts [format "model and sweep THD agree within %.2f dB at every corner" $worst]
