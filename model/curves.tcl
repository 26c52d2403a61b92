# Block curves of one corner for the real-number model, and runs of the model in Verilator

set ::curves_dir [file dirname [file normalize [info script]]]
foreach script {ringnoise edges sndr template linearity} {
    source [file join [file dirname $::curves_dir] scripts $script.tcl]
}

namespace eval ::curves {
    variable root [file dirname $::curves_dir]
    variable sample_period [expr {1.0 / 2.048e6}]
    variable full_scale 0.2

    # DC sweep over and beyond full scale, 1 mV a point
    variable sweep_span 0.3
    variable sweep_step 0.001

    # Ring points from the lowest to the highest current of either side over the
    # input range that a bench needs, one run each from its operating point. A
    # ring settles within 0.25 us of its start, is read over four sample periods
    # from 0.3 us, and runs 60 ns past the window, so that a ring down to 17 MHz
    # crosses once more. Steps of at most 0.1 ns keep the points within 0.1 kHz
    # of a smooth curve (doc/model.md).
    variable ring_points 7
    variable ring_periods 4
    variable ring_settle 0.3e-6
    variable ring_margin 60e-9

    # Degree of the model's own ring fit (trovco_model.sv)
    variable ring_degree 4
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
# current and the differential gain at zero. The mirror sinks' drains sit at
# VDD - vring, the rings' bottom rail, or at mid-supply where the caller needs
# only the diode currents, which do not depend on it.
proc ::curves::transconductor {folder {vring {}}} {
    variable sweep_span
    variable sweep_step
    global env
    if {$vring eq ""} {
        if {![info exists env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is not set; run the bench through signoff"
        }
        set vring [expr {0.5 * $env(SIGNOFF_VDD)}]
    }
    if {![string is double -strict $vring] || $vring <= 0} {
        error "ring voltage \"$vring\" is not a positive number"
    }
    set log [deck $folder gm [concat [common] [list @SPAN@ $sweep_span @STEP@ $sweep_step @TABLE@ gm.txt \
        @VRING@ [format %.6f $vring]]]]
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
        drain_n $drain_n rest $rest gm_diff $gain vring $vring]
}

# The diode currents must not depend on where the sinks' drains sit. Two sweeps
# that differ by more than 1 nA anywhere mean a sink has left saturation.
proc ::curves::same_transfer {first second} {
    set worst 0.0
    foreach side {drain_p drain_n} {
        foreach a [dict get $first $side] b [dict get $second $side] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    if {$worst > 1e-9} {
        error [format "diode currents move by %.3g A between rails at %.4f and %.4f V below VDD" \
            $worst [dict get $first vring] [dict get $second vring]]
    }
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

# Ring frequency and ring voltage against current, with the samplers clocked.
# Returns a dict of the table {current frequency ...} in A and Hz, rising,
# and the ring voltages, one a point.
proc ::curves::ring_points {folder low high} {
    variable ring_points
    variable ring_periods
    variable ring_settle
    variable ring_margin
    variable sample_period
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set; run the bench through signoff"
    }
    set window [expr {$ring_periods * $sample_period}]
    set end [expr {$ring_settle + $window}]
    set stop [expr {$end + $ring_margin}]
    set step [expr {($high - $low) / ($ring_points - 1)}]
    set table {}
    set vring {}
    for {set k 0} {$k < $ring_points} {incr k} {
        set current [expr {$low + $k * $step}]
        set run_stop $stop
        while 1 {
            deck $folder ring [concat [common] [list @CURRENT@ [format %.6e $current] @STOP@ $run_stop @TABLE@ ring.txt]]
            set wave [wrdata::read [file join $folder ring.txt]]
            set crossings [dict get [edges::count $wave d01 -from [expr {0.5 * $ring_settle}] -low -0.05 -high 0.05] times]
            # a ring slower than the margin (a weak transconductor) runs again, two of its periods longer
            if {[llength $crossings] < 3 || [lindex $crossings end] >= $end || $run_stop > $stop} {
                break
            }
            set period [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
            set run_stop [expr {$end + 2.0 * $period + $ring_margin}]
        }
        lappend table $current [sndr::mean_frequency $crossings $ring_settle $end]
        set rail [mean [lindex [dict get $wave columns] 0] [wrdata::column $wave rl] $ring_settle $end]
        lappend vring [expr {$env(SIGNOFF_VDD) - $rail}]
    }
    return [dict create table $table vring $vring]
}

proc ::curves::ring {folder low high} {
    return [dict get [ring_points $folder $low $high] table]
}

# Time average of a waveform over a window, trapezoidal between its points
proc ::curves::mean {time values from to} {
    if {$to <= $from || [lindex $time 0] > $from || [lindex $time end] < $to} {
        error "the waveform does not cover the window from $from to $to"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set start [lindex $time $i-1]
        set end [lindex $time $i]
        if {$end <= $from || $start >= $to || $end <= $start} {
            continue
        }
        set v0 [lindex $values $i-1]
        set slope [expr {([lindex $values $i] - $v0) / ($end - $start)}]
        set a [expr {max($start, $from)}]
        set b [expr {min($end, $to)}]
        set sum [expr {$sum + ($v0 + $slope * (0.5 * ($a + $b) - $start)) * ($b - $a)}]
    }
    return [expr {$sum / ($to - $from)}]
}

# Ring voltage at a current, straight between the ring points around it
proc ::curves::ring_voltage {points current} {
    set currents [lmap {i f} [dict get $points table] {set i}]
    set voltages [dict get $points vring]
    if {$current < [lindex $currents 0] || $current > [lindex $currents end]} {
        error "current $current A lies outside the ring points"
    }
    for {set k 1} {$k < [llength $currents]} {incr k} {
        if {$current <= [lindex $currents $k]} {
            break
        }
    }
    set i0 [lindex $currents $k-1]
    set i1 [lindex $currents $k]
    set v0 [lindex $voltages $k-1]
    set v1 [lindex $voltages $k]
    return [expr {$v0 + ($v1 - $v0) * ($current - $i0) / ($i1 - $i0)}]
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

# Drain current of one side at an input, straight between the points of the DC sweep
proc ::curves::drain {gm side v} {
    set sweep [dict get $gm sweep]
    set values [dict get $gm $side]
    set first [lindex $sweep 0]
    set step [expr {([lindex $sweep end] - $first) / ([llength $sweep] - 1)}]
    set x [expr {($v - $first) / $step}]
    if {$x < 0 || $x > [llength $sweep] - 1} {
        error "input $v V lies outside the DC sweep"
    }
    set i [expr {min(int(floor($x)), [llength $sweep] - 2)}]
    set a [lindex $values $i]
    return [expr {$a + ($x - $i) * ([lindex $values $i+1] - $a)}]
}

# Harmonics of the model's own static curve, F(G_P(v)) - F(G_N(v)), for a
# tone of the given amplitude, with F fitted as the model fits it
proc ::curves::static_harmonics {gm ring amplitude} {
    variable ring_degree
    set fit [linearity::fit [lmap {i f} $ring {set i}] [lmap {i f} $ring {set f}] $ring_degree]
    set values {}
    foreach v [linearity::tone $amplitude 64] {
        lappend values [expr {[linearity::evaluate $fit [drain $gm drain_p $v]]
            - [linearity::evaluate $fit [drain $gm drain_n $v]]}]
    }
    return [linearity::period_harmonics $values]
}

# The model with the project's logic, built by Verilator into the run folder
proc ::curves::compile {folder} {
    variable root
    set sources [list [file join $root model trovco_model.sv] [file join $root model trovco_model_tb.sv]]
    foreach source [lsort [glob [file join $root rtl *.sv]]] {
        if {![string match *_tb.sv $source]} {
            lappend sources $source
        }
    }
    set objects [file join $folder model_obj]
    file delete -force $objects
    if {[catch {exec verilator --binary --timing --build-jobs 1 -Wno-ZERODLY --top-module trovco_model_tb \
            -Mdir $objects -o model {*}$sources > [file join $folder verilator.log] 2>@1} message]} {
        error "model does not build: $message (see [file join $folder verilator.log])"
    }
    set image [file join $objects model]
    if {![file executable $image]} {
        error "Verilator made no $image"
    }
    return $image
}

# One run of the model; returns its log and the samples that it wrote
proc ::curves::simulate {image folder label parameters samples args} {
    set output [file join $folder $label.txt]
    if {[catch {exec $image +params=$parameters +out=$output +samples=$samples {*}$args 2>@1} log]} {
        error "model stopped: $log"
    }
    set channel [open [file join $folder $label.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^.*(%Fatal|%Error|FATAL|ERROR).*$} $log line]} {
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

# CPU seconds of this process and of every child it has waited for
proc ::curves::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is entier -strict $value]} {
            error "/proc/self/stat field [expr {$index + 3}] \"$value\" is not a count"
        }
        incr ticks $value
    }
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}
