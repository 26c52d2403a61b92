# model: block curves of this corner, the real-number model with its logic, and the SNDR of a tone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model curves.tcl]

set fs 2.048e6
set band {20 20e3}
set tone_hz 1000
set samples 131072

# A coarser pulse grid than the noise bench's, to keep the bench short
set pulses {-grid 48 -stride 12 -spread 1}

# Half full scale by default, or one run a level in dBFS from the same block curves
set levels {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-levels"} {
    set levels [split [lindex $argv 1] ,]
    foreach level $levels {
        if {![string is double -strict $level] || $level > 0} {
            puts stderr "model: level \"$level\" is not a level in dBFS at or below 0"
            exit 1
        }
    }
    if {[llength $levels] == 0} {
        puts stderr "model: no levels"
        exit 1
    }
    set amplitudes [lmap level $levels {expr {$curves::full_scale * pow(10.0, $level / 20.0)}}]
} elseif {[llength $argv] == 0} {
    set amplitudes [list [expr {0.5 * $curves::full_scale}]]
} else {
    puts stderr "model: usage: tclsh benches/model.tcl ?-levels DBFS,DBFS,...?, run through signoff"
    exit 1
}
set amplitude [tcl::mathfunc::max {*}$amplitudes]

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder

    # Ring points over the tone's currents, with a fifth to spare for the noise.
    # The diode currents do not depend on the sinks' drains, so a first sweep with
    # them at mid-supply places the ring points.
    set first [curves::transconductor $folder]
    set rest [dict get $first rest]
    lassign [curves::span $first [expr {1.2 * $amplitude}]] low high
    set points [curves::ring_points $folder $low $high]
    set ring [dict get $points table]

    # Sinks' drains at the ring's own voltage at rest, for the noise and the final sweep
    set vring [curves::ring_voltage $points $rest]
    set gm [curves::transconductor $folder $vring]
    curves::same_transfer $first $gm
    lassign [curves::at $ring $rest] f_rest slope
    set gain [expr {$slope * [dict get $gm gm_diff]}]

    # Ring phase noise at the rest current, both rings uncorrelated and referred to the input
    set estimate [ringnoise::estimate $folder cascode $rest [expr {1.0 / $f_rest}] {*}$pulses]
    set ring_noise [expr {1e6 * [spectrum::referred_rms [dict get $estimate frequencies] \
        [dict get $estimate frequency_noise] $gain 2 {*}$band]}]

    # Both shares as one white density over the band
    set irn [dict get $gm irn_uvrms]
    set total_noise [expr {sqrt($irn * $irn + $ring_noise * $ring_noise)}]
    set density [expr {pow($total_noise * 1e-6, 2) / ([lindex $band 1] - [lindex $band 0])}]

    set parameters [file join $folder model_params.txt]
    curves::write_parameters $parameters $gm $ring $density
    set image [curves::compile $folder]
    if {$levels eq {}} {
        lassign [curves::simulate $image $folder tone $parameters $samples \
            +amplitude=$amplitude +tone=$tone_hz] log counts
        set result [sndr::analyse $counts $fs $tone_hz {*}$band]
        set static [curves::static_harmonics $gm $ring $amplitude]
    } else {
        set rows {}
        foreach level $levels tone_amplitude $amplitudes {
            lassign [curves::simulate $image $folder tone_[llength $rows] $parameters $samples \
                +amplitude=$tone_amplitude +tone=$tone_hz] log counts
            set result [sndr::analyse $counts $fs $tone_hz {*}$band]
            lappend rows [list $level [dict get $result sndr_db] [dict get $result snr_db] \
                [dict get $result thd_db] [expr {[dict get $result amplitude] / ($tone_amplitude * 1e3)}]]
        }
        sndr::write_levels [file join $folder levels.txt] $rows
        set rows [sndr::read_levels [file join $folder levels.txt]]
        set table [sndr::format_levels $rows]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

if {$levels eq {}} {
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "snr_db = %.3f" [dict get $result snr_db]]
    puts [format "thd_db = %.3f" [dict get $result thd_db]]
    puts [format "gain_counts_per_mv = %.5f" [expr {[dict get $result amplitude] / ($amplitude * 1e3)}]]
    puts [format "offset_counts = %.4f" [dict get $result mean]]
    puts [format "static_thd_db = %.3f" [dict get $static thd_db]]
} else {
    puts $table
}
puts [format "rest_p_mhz = %.4f" [ringnoise::figure $log rest_p_mhz]]
puts [format "rest_n_mhz = %.4f" [ringnoise::figure $log rest_n_mhz]]
puts [format "rest_current_ua = %.3f" [expr {$rest * 1e6}]]
puts [format "ring_low_ua = %.3f" [expr {$low * 1e6}]]
puts [format "ring_high_ua = %.3f" [expr {$high * 1e6}]]
puts [format "ring_slope_khz_per_ua = %.4f" [expr {$slope * 1e-9}]]
puts [format "fit_residual_khz = %.4f" [ringnoise::figure $log fit_residual_khz]]
puts [format "fit_rms_khz = %.4f" [ringnoise::figure $log fit_rms_khz]]
puts [format "vring_v = %.4f" $vring]
puts [format "irn_uvrms = %.4f" $irn]
puts [format "ring_uvrms = %.4f" $ring_noise]
puts [format "noise_uvrms = %.4f" $total_noise]
puts [format "cpu_s = %.1f" [curves::cpu_seconds]]
