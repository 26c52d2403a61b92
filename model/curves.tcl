# Block curves of one corner for the real-number model, and runs of the model in Icarus

set ::curves_dir [file dirname [file normalize [info script]]]
foreach script {ringnoise edges sndr template} {
    source [file join [file dirname $::curves_dir] scripts $script.tcl]
}

namespace eval ::curves {
    variable root [file dirname $::curves_dir]
    variable sample_period [expr {1.0 / 2.048e6}]
    variable full_scale 0.2

    # DC sweep over and beyond full scale, 1 mV a point
    variable sweep_span 0.3
    variable sweep_step 0.001

    # Nine ring points from the lowest to the highest current of either side over
    # the input range that a bench needs. The run goes on 250 ns past the window,
    # so that a ring down to 4 MHz crosses once more.
    variable ring_points 9
    variable ring_settle 0.35e-6
    variable ring_margin 250e-9
}

# Runs benches/model_NAME.sp with its placeholders filled and returns its log
proc ::curves::deck {folder name map} {
    variable root
    template::fill [file join $root benches model_$name.sp] [file join $folder $name.sp] $map
    set channel [open [file join $folder $name.sp] r]
    set text [read $channel]
    close $channel
    return [ringnoise::ngspice $folder $name $text]
}

# Placeholders shared by every deck of a run
proc ::curves::common {} {
    variable root
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set; run the bench through signoff"
        }
    }
    return [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]
}

# Transconductor into both mirrors: input-referred noise, DC transfer, the rest
# current and the differential gain at zero
proc ::curves::transconductor {folder} {
    variable sweep_span
    variable sweep_step
    set log [deck $folder gm [concat [common] [list @SPAN@ $sweep_span @STEP@ $sweep_step @TABLE@ gm.txt]]]
    set table [wrdata::read [file join $folder gm.txt]]
    set sweep [lindex [dict get $table columns] 0]
    set drain_p [wrdata::column $table ip]
    set drain_n [wrdata::column $table in]
    set expected [expr {int(round(2 * $sweep_span / $sweep_step)) + 1}]
    if {[llength $sweep] != $expected} {
        error "DC sweep has [llength $sweep] points, expected $expected"
    }
    set middle [expr {($expected - 1) / 2}]
    set rest [expr {0.5 * ([lindex $drain_p $middle] + [lindex $drain_n $middle])}]
    set gain [expr {([lindex $drain_p $middle+1] - [lindex $drain_n $middle+1]
        - [lindex $drain_p $middle-1] + [lindex $drain_n $middle-1]) / (2 * $sweep_step)}]
    if {$rest <= 0 || $gain <= 0} {
        error "rest current $rest A or differential gain $gain A/V is not positive"
    }
    return [dict create irn_uvrms [ringnoise::figure $log irn_uvrms] sweep $sweep drain_p $drain_p \
        drain_n $drain_n rest $rest gm_diff $gain]
}

# Lowest and highest current of either side for inputs within plus and minus limit
proc ::curves::span {gm limit} {
    set low {}
    set high {}
    foreach v [dict get $gm sweep] p [dict get $gm drain_p] n [dict get $gm drain_n] {
        if {abs($v) <= $limit + 1e-9} {
            foreach current [list $p $n] {
                if {$low eq "" || $current < $low} {
                    set low $current
                }
                if {$high eq "" || $current > $high} {
                    set high $current
                }
            }
        }
    }
    if {$low eq "" || $low <= 0 || $high <= $low} {
        error "currents from $low to $high A within $limit V are no range for the ring"
    }
    return [list $low $high]
}

# Ring frequency against current, each over one sample period with the samplers
# clocked. Returns {current frequency ...} in A and Hz, rising.
proc ::curves::ring {folder low high} {
    variable ring_points
    variable ring_settle
    variable ring_margin
    variable sample_period
    set step [expr {($high - $low) / ($ring_points - 1)}]
    set stop [expr {$ring_settle + $sample_period + $ring_margin}]
    set table {}
    for {set k 0} {$k < $ring_points} {incr k} {
        set current [expr {$low + $k * $step}]
        deck $folder ring [concat [common] [list @CURRENT@ [format %.6e $current] @STOP@ $stop @TABLE@ ring.txt]]
        set wave [wrdata::read [file join $folder ring.txt]]
        set crossings [dict get [edges::count $wave d01 -from [expr {0.5 * $ring_settle}] -low -0.05 -high 0.05] times]
        lappend table $current [sndr::mean_frequency $crossings $ring_settle [expr {$ring_settle + $sample_period}]]
    }
    return $table
}

# Frequency and slope df/dI at a current, from the two ring points around it
proc ::curves::at {table current} {
    if {[llength $table] < 4 || $current < [lindex $table 0] || $current > [lindex $table end-1]} {
        error "current $current A lies outside the ring points"
    }
    for {set i 2} {$i < [llength $table]} {incr i 2} {
        lassign [lrange $table [expr {$i - 2}] [expr {$i + 1}]] low_current low high_current high
        if {$current <= $high_current} {
            break
        }
    }
    set slope [expr {($high - $low) / ($high_current - $low_current)}]
    if {$slope <= 0} {
        error "ring frequency does not rise with current near $current A"
    }
    return [list [expr {$low + $slope * ($current - $low_current)}] $slope]
}

proc ::curves::write_parameters {path gm ring density} {
    set channel [open $path w]
    puts $channel "gm [llength [dict get $gm sweep]]"
    foreach v [dict get $gm sweep] p [dict get $gm drain_p] n [dict get $gm drain_n] {
        puts $channel [format "%.6f %.9e %.9e" $v $p $n]
    }
    puts $channel "ring [expr {[llength $ring] / 2}]"
    foreach {current frequency} $ring {
        puts $channel [format "%.9e %.9e" $current $frequency]
    }
    puts $channel [format "noise %.6e" $density]
    puts $channel "seed 1"
    close $channel
}

# The model with the project's logic, compiled into the run folder
proc ::curves::compile {folder} {
    variable root
    set sources [list [file join $root model trovco_model.sv] [file join $root model trovco_model_tb.sv]]
    foreach source [lsort [glob [file join $root rtl *.sv]]] {
        if {![string match *_tb.sv $source]} {
            lappend sources $source
        }
    }
    set image [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -s trovco_model_tb -o $image {*}$sources 2>@1} message]} {
        error "model does not compile: $message"
    }
    return $image
}

# One run of the model; returns its log and the samples that it wrote
proc ::curves::simulate {image folder label parameters samples args} {
    set output [file join $folder $label.txt]
    if {[catch {exec vvp -n $image +params=$parameters +out=$output +samples=$samples {*}$args 2>@1} log]} {
        error "model stopped: $log"
    }
    set channel [open [file join $folder $label.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^(FATAL|ERROR).*$} $log line]} {
        error "model: $line"
    }
    if {[ringnoise::figure $log model_samples] != $samples} {
        error "model wrote [ringnoise::figure $log model_samples] samples, expected $samples"
    }
    set counts [sndr::read $output]
    if {[llength $counts] != $samples} {
        error "[llength $counts] samples in $output, expected $samples"
    }
    return [list $log $counts]
}
