# agreement: the model against the whole transistor channel at five DC levels

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model curves.tcl]
foreach script {counts levels runstats} {
    source [file join $root scripts $script.tcl]
}

set band {20 20e3}
set fractions {-0.8 -0.4 0 0.4 0.8}
set model_samples 64

# As in the levels bench: the read after CLKS edge k holds the interval from
# edge k-2 to edge k-1, and each level has one settling and four measured samples.
set first_read 4
set settling 1
set measured 4

if {[llength $argv] != 0} {
    puts stderr "agreement: usage: tclsh benches/agreement.tcl, run through signoff"
    exit 1
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    ringnoise::spiceinit $folder

    # Transistors: the levels deck itself, with this run's kit and cells in place of its includes
    set channel [open [file join $root benches levels.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root spice channel.spice]\n.include [file join $folder logic.spice]\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            append text $line\n
        }
    }
    # a step bound given to the run overrides the deck's own, as signoff does for plain decks
    if {[info exists env(SIGNOFF_TMAX)]} {
        append text ".param tmax=$env(SIGNOFF_TMAX)\n"
    }
    template::fill [file join $root spice logic.spice] [file join $folder logic.spice] [list {$ROOT} $root]
    ringnoise::ngspice $folder levels $text
    set table [wrdata::read [file join $folder levels.txt]]
    set samples [counts::samples $table $env(SIGNOFF_VDD)]
    set counts [counts::window $samples $first_read [expr {[llength $fractions] * ($settling + $measured)}]]
    set transistor [dict get [levels::analyse $counts [llength $fractions] $settling $measured] means]

    # Model: this corner's curves, the transconductor's own noise, one run a level
    # as the model bench does: ring points placed from a first sweep, then the sinks'
    # drains at the ring's own voltage at rest
    set first [curves::transconductor $folder]
    lassign [curves::span $first $curves::full_scale] low high
    set points [curves::ring_points $folder $low $high]
    set ring [dict get $points table]
    set gm [curves::transconductor $folder [curves::ring_voltage $points [dict get $first rest]]]
    curves::same_transfer $first $gm
    set density [expr {pow([dict get $gm irn_uvrms] * 1e-6, 2) / ([lindex $band 1] - [lindex $band 0])}]
    set parameters [file join $folder model_params.txt]
    curves::write_parameters $parameters $gm $ring $density
    set image [curves::compile $folder]
    set model {}
    set k 0
    foreach fraction $fractions {
        set level [expr {$fraction * $curves::full_scale}]
        lassign [curves::simulate $image $folder level$k $parameters $model_samples +offset=$level] log values
        lappend model [expr {[tcl::mathop::+ {*}$values] / double($model_samples)}]
        incr k
    }

    lassign [sndr::level_error $fractions $model $transistor] error full_scale
} message]} {
    puts stderr "agreement: $message"
    exit 1
}

puts "transistor means: [lmap value $transistor {format %.3f $value}]"
puts "model means: [lmap value $model {format %.3f $value}]"
foreach value $transistor estimate $model level {1 2 3 4 5} {
    puts [format "level%d_transistor = %.4f" $level $value]
    puts [format "level%d_model = %.4f" $level $estimate]
}
puts [format "full_scale_counts = %.3f" $full_scale]
puts [format "error_pct = %.4f" $error]
