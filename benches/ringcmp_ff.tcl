# ringcmp: ring_ff against the plain feed-forward ring at 100 uA, rest frequency and phase-noise estimates

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ringnoise.tcl]

set current 100e-6
set figures {}
set started [clock milliseconds]

# Only the p side is pulsed, and the n side takes its isf half a cycle on.
# With SIGNOFF_TWINS=1 (--at twins=1) both sides are pulsed, and the bench
# also prints how far the n side's isf lies from the mirrored one.
set twins mirrored
if {[info exists env(SIGNOFF_TWINS)] && $env(SIGNOFF_TWINS) != 0} {
    set twins pulsed
}

# Frequency noise figures of one set of devices: L at 1 MHz and 10 kHz, and
# the rms frequency noise from 20 Hz to 20 kHz in Hz and in ppm of f0
proc noise_figures {prefix devices frequencies period} {
    set noise [isf::frequency_noise $devices 7 $frequencies]
    set result {}
    foreach {label offset} {1mhz 1e6 10khz 1e4} {
        set density [spectrum::at $frequencies $noise $offset]
        lappend result ${prefix}_pn_${label}_dbc [spectrum::phase_noise_dbc $density $offset]
    }
    set band [expr {sqrt([spectrum::integrate $frequencies $noise 20 20e3])}]
    lappend result ${prefix}_band_fm_hz $band ${prefix}_band_fm_ppm [expr {1e6 * $band * $period}]
    return $result
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder

    foreach name {ff plain_ff} {
        set rest [ringnoise::rest_run $folder $name $current]
        set period [dict get $rest period]
        set estimate [ringnoise::estimate $folder $name $current $period -twins $twins]
        set frequencies [dict get $estimate frequencies]
        set noise [dict get $estimate frequency_noise]
        set devices [dict get $estimate devices]

        lappend figures ${name}_f0_mhz [expr {1e-6 / $period}]
        lappend figures ${name}_idle_f0_mhz [expr {1e-6 / [dict get $estimate period]}]
        lappend figures ${name}_vring [dict get $rest vring]
        lappend figures {*}[noise_figures $name [dict values $devices] $frequencies $period]

        # Each kind's share of the frequency noise at 1 MHz and 1 kHz, both sides together
        dict for {kind members} [ringnoise::kinds [dict keys $devices]] {
            set own [isf::frequency_noise [lmap device $members {dict get $devices $device}] 7 $frequencies]
            foreach {label offset} {1mhz 1e6 1khz 1e3} {
                lappend figures ${name}_${kind}_share_${label}_pct \
                    [expr {100.0 * [spectrum::at $frequencies $own $offset] / [spectrum::at $frequencies $noise $offset]}]
            }
        }

        # Both sides pulsed: the n side's measured isf against its twins'
        # moved on by half a cycle, over all its devices at once, and the
        # figures with the mirrored isf in its place
        if {$twins eq "pulsed"} {
            set measured {}
            set moved {}
            set mirrored {}
            dict for {device samples} $devices {
                if {[dict exists $samples twin_isf]} {
                    lappend measured {*}[dict get $samples isf]
                    lappend moved {*}[dict get $samples twin_isf]
                    dict set samples isf [dict get $samples twin_isf]
                }
                lappend mirrored $samples
            }
            lappend figures ${name}_twin_isf_diff_pct [expr {100.0 * [isf::rms_difference $measured $moved]}]
            lappend figures {*}[noise_figures ${name}_mirrored $mirrored $frequencies $period]
        }
    }
} message]} {
    puts stderr "ringcmp: $message"
    exit 1
}

foreach {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
puts [format "script_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
