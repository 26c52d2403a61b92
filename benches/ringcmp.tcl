# ringcmp: cascode ring against the plain ring at 100 uA, rest frequency and phase-noise estimates

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ringnoise.tcl]

set current 100e-6
set figures {}
set started [clock milliseconds]

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder

    foreach name {cascode plain} {
        set rest [ringnoise::rest_run $folder $name $current]
        set period [dict get $rest period]
        set estimate [ringnoise::estimate $folder $name $current $period]
        set frequencies [dict get $estimate frequencies]
        set noise [dict get $estimate frequency_noise]

        lappend figures ${name}_f0_mhz [expr {1e-6 / $period}]
        lappend figures ${name}_idle_f0_mhz [expr {1e-6 / [dict get $estimate period]}]
        lappend figures ${name}_vring [dict get $rest vring]
        foreach {label offset} {1mhz 1e6 10khz 1e4} {
            set density [spectrum::at $frequencies $noise $offset]
            lappend figures ${name}_pn_${label}_dbc [spectrum::phase_noise_dbc $density $offset]
        }

        # Each device's share of the frequency noise at 1 MHz and 1 kHz
        dict for {device samples} [dict get $estimate devices] {
            set own [isf::frequency_noise [list $samples] 7 $frequencies]
            foreach {label offset} {1mhz 1e6 1khz 1e3} {
                lappend figures ${name}_${device}_share_${label}_pct \
                    [expr {100.0 * [spectrum::at $frequencies $own $offset] / [spectrum::at $frequencies $noise $offset]}]
            }
        }

        # Frequency noise over the audio band, in Hz and as a fraction of f0
        set band [expr {sqrt([spectrum::integrate $frequencies $noise 20 20e3])}]
        lappend figures ${name}_band_fm_hz $band
        lappend figures ${name}_band_fm_ppm [expr {1e6 * $band * $period}]
    }
} message]} {
    puts stderr "ringcmp: $message"
    exit 1
}

foreach {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
puts [format "script_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
