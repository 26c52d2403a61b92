# noise: transconductor .noise, then the rings' share from their phase-noise estimate

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ringnoise.tcl]

set step 0.05
set band {20 20e3}

# A coarser pulse grid than ringcmp keeps this bench short at every corner
set pulses {-stride 16 -spread 1}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder

    # Transconductor deck with the kit and cells of this run in place of its own includes
    set channel [open [file join $root benches noise.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set template "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            append template $line\n
        }
    }

    # Rest currents and gain first, with the sinks' drains at mid-supply, since the
    # diode currents do not depend on them
    set log [ringnoise::ngspice $folder noise_rest [string map [list @VRING@ [expr {0.5 * $env(SIGNOFF_VDD)}]] $template]]
    set diode_p [ringnoise::figure $log diode_p_ua]
    set diode_n [ringnoise::figure $log diode_n_ua]
    set gm [expr {[ringnoise::figure $log gm_diff_ua_per_v] * 1e-6}]
    if {$diode_p <= 0 || $diode_n <= 0 || $gm <= 0} {
        error "rest currents $diode_p and $diode_n uA or gain $gm A/V not positive"
    }

    # Ring at the mean rest current: its slope df/dI, its voltage and its phase noise
    set current [expr {0.5 * ($diode_p + $diode_n) * 1e-6}]
    set low [ringnoise::rest_run $folder cascode [expr {(1 - $step) * $current}] low]
    set high [ringnoise::rest_run $folder cascode [expr {(1 + $step) * $current}] high]
    set vring [expr {0.5 * ([dict get $low vring] + [dict get $high vring])}]
    set low [dict get $low period]
    set high [dict get $high period]
    set slope [expr {(1.0 / $high - 1.0 / $low) / (2 * $step * $current)}]

    # Transconductor noise with the sinks' drains at the ring's voltage
    set log [ringnoise::ngspice $folder noise [string map [list @VRING@ [format %.6f $vring]] $template]]
    set irn [ringnoise::figure $log irn_uvrms]
    foreach name {diode_p_ua diode_n_ua} rest [list $diode_p $diode_n] {
        if {abs([ringnoise::figure $log $name] - $rest) > 1e-3} {
            error "$name moved from $rest to [ringnoise::figure $log $name] with the sinks at the ring's voltage"
        }
    }
    set gain [expr {$slope * $gm}]
    set period [expr {0.5 * ($low + $high)}]
    set estimate [ringnoise::estimate $folder cascode $current $period {*}$pulses]
    set frequencies [dict get $estimate frequencies]

    # Both rings uncorrelated and alike, referred to the input through d(fP - fN)/dVin
    set ring [expr {1e6 * [spectrum::referred_rms $frequencies [dict get $estimate frequency_noise] $gain 2 {*}$band]}]
    set total [expr {sqrt($irn * $irn + $ring * $ring)}]
} message]} {
    puts stderr "noise: $message"
    exit 1
}

puts [format "irn_uvrms = %.4f" $irn]
puts [format "vring_v = %.4f" $vring]
puts [format "ring_current_ua = %.2f" [expr {$current * 1e6}]]
puts [format "ring_slope_khz_per_ua = %.4f" [expr {$slope * 1e-9}]]
puts [format "gain_mhz_per_v = %.4f" [expr {$gain * 1e-6}]]
puts [format "ring_uvrms = %.4f" $ring]
puts [format "irn_total_uvrms = %.4f" $total]
