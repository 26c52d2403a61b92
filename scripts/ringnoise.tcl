# Phase noise of a starved ring from its impulse sensitivity and its devices' noise

set ::ringnoise_dir [file dirname [file normalize [info script]]]
source [file join $::ringnoise_dir isf.tcl]
source [file join $::ringnoise_dir spectrum.tcl]
source [file join $::ringnoise_dir figures.tcl]
source [file join $::ringnoise_dir decks.tcl]

namespace eval ::ringnoise {
    variable root [file dirname $::ringnoise_dir]

    # Stage 0 of each ring: its leaf cell's ports in order, the transient net
    # on each port, and each device as source, drain and the sense ports whose
    # noise powers add (first) or come off (the rest) to give its own.
    # Differential rings name each device's element inside the leaf cell
    # instead, and every device touches exactly one of the summed ports (see
    # element_noise). Their phase is read from the differences of the phase
    # pairs in edges, and each n-side device takes the isf of its p-side twin
    # half a cycle on unless both sides are pulsed.
    variable rings [dict create \
        cascode {
            subckt ring
            includes {}
            readout {readout spice/readout.spice}
            phases {ph0 ph1 ph2 ph3 ph4 ph5 ph6}
            rest {ph0 ph1}
            start ".ic v(xdut.p0)={vdd}"
            stage ring_stage
            ports {vdd 0 rl in pin nin out pout nout}
            nets {vdd vdd rl xdut.rl in ph6 pin xdut.p6 nin xdut.n6 out ph0 pout xdut.p0 nout xdut.n0}
            devices {
                outer_p {source vdd drain pout sense {vdd}}
                inner_p {source pout drain out sense {pout vdd}}
                inner_n {source nout drain out sense {nout rl}}
                outer_n {source rl drain nout sense {rl}}
            }
        } \
        plain {
            subckt plain_ring
            includes {spice/plain_ring.spice}
            readout {readout spice/readout.spice}
            phases {ph0 ph1 ph2 ph3 ph4 ph5 ph6}
            rest {ph0 ph1}
            start ".ic v(ph0)={vdd}"
            stage plain_stage
            ports {vdd 0 rl in out}
            nets {vdd vdd rl xdut.rl in ph6 out ph0}
            devices {
                p {source vdd drain out sense {vdd}}
                n {source rl drain out sense {rl}}
            }
        } \
        ff {
            subckt ring_ff
            includes {}
            readout {readout_ff spice/readout_ff.spice}
            phases {php0 php1 php2 php3 php4 php5 php6 phn0 phn1 phn2 phn3 phn4 phn5 phn6}
            edges {dph0 {php0 phn0} dph1 {php1 phn1} dph2 {php2 phn2} dph3 {php3 phn3} dph4 {php4 phn4} dph5 {php5 phn5} dph6 {php6 phn6}}
            rest {php0 phn0}
            start ".ic v(php0)={vdd} v(phn0)=0"
            stage ff_stage
            ports {vdd 0 rl inp inn mup mlp mun mln ffp ffn aup alp aun aln outp outn omup omlp omun omln oaup oalp oaun oaln}
            nets {
                vdd vdd rl xdut.rl inp php6 inn phn6 ffp php5 ffn phn5
                mup xdut.mup6 mlp xdut.mlp6 mun xdut.mun6 mln xdut.mln6
                aup xdut.aup5 alp xdut.alp5 aun xdut.aun5 aln xdut.aln5
                outp php0 outn phn0 omup xdut.mup0 omlp xdut.mlp0 omun xdut.mun0 omln xdut.mln0
                oaup xdut.aup0 oalp xdut.alp0 oaun xdut.aun0 oaln xdut.aln0
            }
            summed {vdd rl outp outn}
            devices {
                p_main_outer_p {source vdd drain omup element xm1.msky130_fd_pr__pfet_01v8_lvt}
                p_main_inner_p {source omup drain outp element xm2.msky130_fd_pr__pfet_01v8_lvt}
                p_main_inner_n {source omlp drain outp element xm3.msky130_fd_pr__nfet_01v8_lvt}
                p_main_outer_n {source rl drain omlp element xm4.msky130_fd_pr__nfet_01v8_lvt}
                p_aux_outer_p {source vdd drain oaup element xm5.msky130_fd_pr__pfet_01v8_lvt}
                p_aux_inner_p {source oaup drain outp element xm6.msky130_fd_pr__pfet_01v8_lvt}
                p_aux_inner_n {source oalp drain outp element xm7.msky130_fd_pr__nfet_01v8_lvt}
                p_aux_outer_n {source rl drain oalp element xm8.msky130_fd_pr__nfet_01v8_lvt}
                n_main_outer_p {source vdd drain omun element xm9.msky130_fd_pr__pfet_01v8_lvt twin p_main_outer_p}
                n_main_inner_p {source omun drain outn element xm10.msky130_fd_pr__pfet_01v8_lvt twin p_main_inner_p}
                n_main_inner_n {source omln drain outn element xm11.msky130_fd_pr__nfet_01v8_lvt twin p_main_inner_n}
                n_main_outer_n {source rl drain omln element xm12.msky130_fd_pr__nfet_01v8_lvt twin p_main_outer_n}
                n_aux_outer_p {source vdd drain oaun element xm13.msky130_fd_pr__pfet_01v8_lvt twin p_aux_outer_p}
                n_aux_inner_p {source oaun drain outn element xm14.msky130_fd_pr__pfet_01v8_lvt twin p_aux_inner_p}
                n_aux_inner_n {source oaln drain outn element xm15.msky130_fd_pr__nfet_01v8_lvt twin p_aux_inner_n}
                n_aux_outer_n {source rl drain oaln element xm16.msky130_fd_pr__nfet_01v8_lvt twin p_aux_outer_n}
            }
        } \
        plain_ff {
            subckt plain_ff_ring
            includes {spice/plain_ff_ring.spice}
            readout {readout_ff spice/readout_ff.spice}
            phases {php0 php1 php2 php3 php4 php5 php6 phn0 phn1 phn2 phn3 phn4 phn5 phn6}
            edges {dph0 {php0 phn0} dph1 {php1 phn1} dph2 {php2 phn2} dph3 {php3 phn3} dph4 {php4 phn4} dph5 {php5 phn5} dph6 {php6 phn6}}
            rest {php0 phn0}
            start ".ic v(php0)={vdd} v(phn0)=0"
            stage ff_plain_stage
            ports {vdd 0 rl inp inn ffp ffn outp outn}
            nets {vdd vdd rl xdut.rl inp php6 inn phn6 ffp php5 ffn phn5 outp php0 outn phn0}
            summed {vdd rl}
            devices {
                p_main_p {source vdd drain outp element xm1.msky130_fd_pr__pfet_01v8_lvt}
                p_main_n {source rl drain outp element xm2.msky130_fd_pr__nfet_01v8_lvt}
                p_aux_p {source vdd drain outp element xm3.msky130_fd_pr__pfet_01v8_lvt}
                p_aux_n {source rl drain outp element xm4.msky130_fd_pr__nfet_01v8_lvt}
                n_main_p {source vdd drain outn element xm5.msky130_fd_pr__pfet_01v8_lvt twin p_main_p}
                n_main_n {source rl drain outn element xm6.msky130_fd_pr__nfet_01v8_lvt twin p_main_n}
                n_aux_p {source vdd drain outn element xm7.msky130_fd_pr__pfet_01v8_lvt twin p_aux_p}
                n_aux_n {source rl drain outn element xm8.msky130_fd_pr__nfet_01v8_lvt twin p_aux_n}
            }
        }]

    # Injection pulse: 10 ps ramps around a 40 ps top, so its charge is 50 ps times its height
    variable ramp 10e-12
    variable top 40e-12
    variable noise_sweep "dec 5 10 1e9"
    variable step 0.2n
    variable settle_time 0.4e-6
}

proc ::ringnoise::ring {name} {
    variable rings
    if {![dict exists $rings $name]} {
        error "unknown ring \"$name\", expected one of [join [dict keys $rings] {, }]"
    }
    return [dict get $rings $name]
}

# ngspice start-up file of a run folder, as signoff writes for its own decks
proc ::ringnoise::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Writes one deck into the folder, runs it and returns its log
proc ::ringnoise::ngspice {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set log [lindex [decks::run $folder [list $name]] 0]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return $output
}

# An ngspice log must hold no line that voids its run
proc ::ringnoise::check_log {text} {
    set line [figures::voiding_line $text]
    if {$line ne ""} {
        error $line
    }
}

# Value printed as "name = number" on a line of its own, which must appear exactly once
proc ::ringnoise::figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of $name, expected one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name \"$value\" is not a number"
    }
    return $value
}

# Deck lines shared by every transient of a ring: models, cells, supply, bias
# current, the ring with its readout, and its start
proc ::ringnoise::ring_deck {title name current clocks} {
    variable root
    global env
    set ring [ring $name]
    set text "* $title\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach file [dict get $ring includes] {
        append text ".include [file join $root $file]\n"
    }
    lassign [dict get $ring readout] readout file
    set phases [join [dict get $ring phases] { }]
    append text ".include [file join $root $file]\n\n"
    append text "vdd vdd 0 {vdd}\nibias vdd iin $current\n"
    append text "xdut vdd 0 iin $phases [dict get $ring subckt]\n"
    if {$clocks} {
        append text "vclk clkgen 0 pulse(0 {vdd} 100n 100p 100p 244.04n 488.28n)\nrclk clkgen clks 50\n"
        append text "xread vdd 0 clks $phases d0 d1 d2 d3 d4 d5 d6 ck $readout\n"
    } else {
        append text "xread vdd 0 0 $phases d0 d1 d2 d3 d4 d5 d6 ck $readout\n"
    }
    append text "[dict get $ring start]\n"
    return $text
}

# Rest period with the samplers clocked, as the ring bench runs it:
# ten periods of the ring's rest pair (PH0 - PH1, or PHP0 - PHN0) from 0.5 us
proc ::ringnoise::rest_period {folder name current {label rest}} {
    return [dict get [rest_run $folder $name $current $label] period]
}

# The same run, with the ring's voltage (VDD less its bottom rail) over those periods
proc ::ringnoise::rest_run {folder name current {label rest}} {
    variable step
    lassign [dict get [ring $name] rest] first second
    set text [ring_deck "$name ring at $current A, samplers clocked" $name $current 1]
    append text "\n.control\nsave $first $second vdd xdut.rl\ntran $step 1.1u 0 $step\n"
    append text "let d01 = v($first)-v($second)\n"
    append text "meas tran period trig d01 val=0 td=0.5u rise=1 targ d01 val=0 td=0.5u rise=11\n"
    append text "meas tran vtop avg v(vdd) from=0.5u to=1.1u\nmeas tran vrail avg v(xdut.rl) from=0.5u to=1.1u\n"
    append text "let vring = vtop - vrail\n"
    append text "echo \"period_s = \$&period\"\necho \"vring_v = \$&vring\"\n.endc\n.end\n"
    set log [ngspice $folder ${name}_$label $text]
    set period [figure $log period_s]
    set vring [figure $log vring_v]
    if {$period <= 0 || $vring <= 0} {
        error "$name ring at $current A: period $period or ring voltage $vring is not positive"
    }
    return [dict create period [expr {$period / 10.0}] vring $vring]
}

# Transient with the samplers idle (CLKS low) and, if given, charge pulses
# across devices: injections is a list of {device time charge}
proc ::ringnoise::transient {folder label name current stop injections} {
    variable step
    variable ramp
    variable top
    set ring [ring $name]
    set nets [dict get $ring nets]
    set text [ring_deck "$name ring at $current A, samplers idle, $label" $name $current 0]

    set pulses [dict create]
    foreach injection $injections {
        lassign $injection device time charge
        dict lappend pulses $device $time $charge
    }
    dict for {device list} $pulses {
        set ports [dict get $ring devices $device]
        set points "0 0"
        foreach {time charge} $list {
            set height [expr {$charge / ($top + $ramp)}]
            append points [format " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" $time \
                [expr {$time + $ramp}] $height [expr {$time + $ramp + $top}] $height \
                [expr {$time + 2 * $ramp + $top}]]
        }
        set source [dict get $nets [dict get $ports source]]
        set drain [dict get $nets [dict get $ports drain]]
        append text "iinj_$device $source $drain pwl($points)\n"
    }

    set saved [lsort -unique [concat [dict get $ring phases] [dict values $nets]]]
    append text "\n.control\nsave [join $saved { }]\ntran $step $stop 0 $step\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    set written [lmap net $saved {format v(%s) $net}]
    if {[dict exists $ring edges]} {
        dict for {edge pair} [dict get $ring edges] {
            append text "let $edge = v([lindex $pair 0])-v([lindex $pair 1])\n"
            lappend written $edge
        }
    }
    append text "wrdata $label.txt [join $written { }]\n.endc\n.end\n"
    ngspice $folder ${name}_$label $text
    return [wrdata::read [file join $folder $label.txt]]
}

# Copy K of a stage's leaf cell with every port but ground held at SAMPLE's voltage
# by its own source v<port>_<k>, as deck lines
proc ::ringnoise::held_copy {k sample ports stage} {
    set text ""
    set nodes {}
    foreach port $ports {
        if {$port eq "0"} {
            lappend nodes 0
            continue
        }
        lappend nodes ${port}_$k
        append text [format "v%s_%d %s_%d 0 %.6f\n" $port $k $port $k [dict get $sample $port]]
    }
    append text "x$k [join $nodes { }] $stage\n"
    return $text
}

# Noise power of each sense port of the leaf stage held at the given port
# voltages, one {port spectrum} dict a sample, with the common frequencies
proc ::ringnoise::stage_noise {folder name samples senses} {
    variable noise_sweep
    global env
    set ring [ring $name]
    set ports [dict get $ring ports]
    set text "* $name stage held at sampled voltages, drain noise of its devices\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text "* KLU has no .noise, so the default solver is put back here\n.options sparse\n\n"
    append text "vref ref 0 dc 0 ac 1\nrref ref 0 1k noisy=0\n"

    set runs {}
    set k 0
    foreach sample $samples {
        append text [held_copy $k $sample $ports [dict get $ring stage]]
        foreach port [lindex $senses $k] {
            append text "hsense_${port}_$k sense_${port}_$k 0 v${port}_$k 1\n"
            lappend runs [list $k $port]
        }
        incr k
    }

    append text "\n.control\nset appendwrite\nset wr_singlescale\nset wr_vecnames\n"
    foreach run $runs {
        lassign $run k port
        append text "noise v(sense_${port}_$k) vref $noise_sweep\nsetplot previous\nwrdata stage_noise.txt onoise_spectrum\n"
    }
    append text ".endc\n.end\n"
    file delete [file join $folder stage_noise.txt]
    ngspice $folder ${name}_stage_noise $text

    set blocks [spectrum::blocks [file join $folder stage_noise.txt]]
    if {[llength $blocks] != [llength $runs]} {
        error "$name stage noise: [llength $blocks] spectra for [llength $runs] noise runs"
    }
    set result [lrepeat [llength $samples] {}]
    foreach run $runs block $blocks {
        lassign $run k port
        set sample [lindex $result $k]
        dict set sample $port [lmap v [lindex $block 1] {expr {$v * $v}}]
        lset result $k $sample
    }
    return [list [lindex $blocks 0 0] $result]
}

# Noise power of every device of the leaf stage held at each sample's port
# voltages, from one .noise run whose output sums the currents of the summed
# ports of every copy. Each device touches exactly one of them, so its own
# element's share of that output is its drain noise. Returns the frequencies
# and one {device spectrum} dict a sample.
proc ::ringnoise::element_noise {folder name samples} {
    variable noise_sweep
    global env
    set ring [ring $name]
    set ports [dict get $ring ports]
    set summed [dict get $ring summed]
    check_summed $name $ring

    set text "* $name stage held at sampled voltages, drain noise of its devices\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text "* KLU has no .noise, so the default solver is put back here\n.options sparse\n\n"
    append text "vref ref 0 dc 0 ac 1\nrref ref 0 1k noisy=0\nrsum sum 0 1 noisy=0\n"
    set k 0
    foreach sample $samples {
        append text [held_copy $k $sample $ports [dict get $ring stage]]
        foreach port $summed {
            append text "fsum_${port}_$k 0 sum v${port}_$k 1\n"
        }
        incr k
    }

    # One table a sample, since one line naming every element would be too long
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nnoise v(sum) vref $noise_sweep 1\nsetplot previous\n"
    set wanted [dict map {device spec} [dict get $ring devices] {dict get $spec element}]
    for {set k 0} {$k < [llength $samples]} {incr k} {
        file delete [file join $folder element_noise_$k.txt]
        append text "wrdata element_noise_$k.txt [join [lmap element [dict values $wanted] {format onoise.m.x%d.%s $k $element}] { }]\n"
    }
    append text ".endc\n.end\n"
    ngspice $folder ${name}_element_noise $text

    set frequencies {}
    set result {}
    for {set k 0} {$k < [llength $samples]} {incr k} {
        lassign [element_powers [file join $folder element_noise_$k.txt] $k $wanted] grid powers
        if {$k == 0} {
            set frequencies $grid
        } elseif {$grid ne $frequencies} {
            error "$name element noise: sample $k has other frequencies than sample 0"
        }
        lappend result $powers
    }
    return [list $frequencies $result]
}

# Devices of a stage grouped by kind, with the side prefix p_ or n_ taken off
proc ::ringnoise::kinds {devices} {
    set result [dict create]
    foreach device $devices {
        if {![regexp {^[pn]_(.+)$} $device -> kind]} {
            set kind $device
        }
        dict lappend result $kind $device
    }
    return $result
}

# Every device of a ring read element by element must touch exactly one of
# its summed ports, or the summed output holds its noise twice or not at all
proc ::ringnoise::check_summed {name ring} {
    set summed [dict get $ring summed]
    dict for {device spec} [dict get $ring devices] {
        set touched 0
        foreach end {source drain} {
            if {[dict get $spec $end] in $summed} {
                incr touched
            }
        }
        if {$touched != 1} {
            error "$name stage: $device touches $touched of the summed ports, expected one"
        }
    }
}

# Noise powers of copy k's elements from its wrdata table of output noise
# amplitudes: wanted maps each device to its element, in the table's order.
# Returns the frequencies and a dict of each device's power at them.
proc ::ringnoise::element_powers {path k wanted} {
    set table [wrdata::read $path]
    set names [lrange [dict get $table names] 1 end]
    set columns [dict get $table columns]
    if {[llength $names] != [dict size $wanted]} {
        error "$path: [llength $names] noise columns for [dict size $wanted] devices"
    }
    set powers [dict create]
    foreach {device element} $wanted vector $names values [lrange $columns 1 end] {
        if {[string tolower $vector] ne [string tolower "onoise.m.x$k.$element"]} {
            error "$path: column \"$vector\" where onoise.m.x$k.$element was written"
        }
        set row 1
        foreach v $values {
            incr row
            if {[catch {expr {$v >= 0 && $v < 1}} fine] || !$fine} {
                error "$path: line $row: \"$v\" is not a noise amplitude"
            }
        }
        dict set powers $device [lmap v $values {expr {$v * $v}}]
    }
    return [list [lindex $columns 0] $powers]
}

# Phase-noise estimate of one ring at one current. Returns a dict with the
# idle period, frequencies, frequency noise (Hz^2/Hz) and each device's samples.
proc ::ringnoise::estimate {folder name current rest_period args} {
    variable settle_time
    variable ramp
    variable top
    set options [dict merge {-grid 96 -stride 12 -spread 2 -settle 2 -charge 10e-15 -twins mirrored} $args]
    dict with options {}
    if {${-twins} ni {mirrored pulsed}} {
        error "-twins \"${-twins}\" must be mirrored or pulsed"
    }
    set spacing [expr {${-settle} + 1}]
    set ring [ring $name]
    set devices [dict keys [dict get $ring devices]]
    set phases [dict get $ring phases]
    if {[dict exists $ring edges]} {
        set phases [dict keys [dict get $ring edges]]
    }
    set first_phase [lindex $phases 0]
    set nets [dict get $ring nets]

    # Short reference: cycle starts, and the fall of PH0 within its cycle
    set stop [expr {$settle_time + 8 * $rest_period}]
    set reference [transient $folder reference $name $current $stop {}]
    set from [expr {0.75 * $settle_time}]
    set both [dict get [isf::crossings $reference $first_phase $from $stop] $first_phase]
    set starts [dict get [isf::crossings $reference $first_phase $from $stop rising] $first_phase]
    set period [isf::mean_period $starts]
    set start [lindex $starts end-1]
    set fall {}
    foreach t $both {
        if {$t > $start && $t < [lindex $starts end] && $t ni $starts} {
            set fall [expr {($t - $start) / $period}]
        }
    }
    if {$fall eq ""} {
        error "$name ring: no falling edge of [string toupper $first_phase] in its last reference cycle"
    }

    # Device noise on a fine grid along that cycle, at the pulse centres
    set fractions {}
    for {set i 0} {$i < ${-grid}} {incr i} {
        lappend fractions [expr {double($i) / ${-grid}}]
    }
    set offset [expr {($ramp + 0.5 * $top) / $period}]
    set time [lindex [dict get $reference columns] 0]
    set columns [dict create]
    dict for {port net} $nets {
        dict set columns $port [wrdata::column $reference [lindex [split $net .] end]]
    }
    set samples {}
    foreach x $fractions {
        set t [expr {$start + ($x + $offset) * $period}]
        set sample [dict create]
        dict for {port values} $columns {
            dict set sample $port [wrdata::value_at $time $values $t]
        }
        lappend samples $sample
    }
    set elements [dict exists $ring summed]
    if {$elements} {
        lassign [element_noise $folder $name $samples] frequencies powers
    } else {
        set ports [lsort -unique [concat {*}[lmap {device spec} [dict get $ring devices] {dict get $spec sense}]]]
        lassign [stage_noise $folder $name $samples [lrepeat [llength $samples] $ports]] frequencies powers
    }
    set result [dict create]
    foreach device $devices {
        set thermal {}
        set flicker {}
        foreach power $powers {
            if {$elements} {
                set total [dict get $power $device]
            } else {
                set sense [dict get $ring devices $device sense]
                set total [dict get $power [lindex $sense 0]]
                foreach port [lrange $sense 1 end] {
                    set total [lmap a $total b [dict get $power $port] {expr {max($a - $b, 0.0)}}]
                }
            }
            lappend thermal [lindex $total end]
            lappend flicker [lmap s [lrange $total 0 end-1] {expr {max($s - [lindex $total end], 0.0)}}]
        }
        set quiet [isf::quiet $thermal [lmap row $flicker {lindex $row 0}] 1e-2 1e-4]
        dict set result $device [dict create fractions [lmap x $fractions {expr {$x + $offset - floor($x + $offset)}}] \
            thermal $thermal flicker $flicker quiet $quiet]
    }

    # Pulses where a device is noisy: a coarse grid, denser at both PH0 edges
    # and where the device turns on or off; one after another, signs alternating
    set plan {}
    foreach device $devices {
        if {${-twins} eq "mirrored" && [dict exists $ring devices $device twin]} {
            continue
        }
        foreach index [isf::targets [dict get $result $device quiet] ${-stride} ${-spread} [list 0.0 $fall]] {
            lappend plan [list $device $index [lindex $fractions $index]]
        }
    }
    set plan [lsort -real -index 2 $plan]
    set first 0
    while {$first < [llength $starts] && [lindex $starts $first] < $settle_time} {
        incr first
    }
    set cycles [expr {[llength $plan] * $spacing + 4}]
    set starts [isf::extend $starts [expr {$first + $cycles + 2}]]
    set times [isf::place $starts [lmap entry $plan {lindex $entry 2}] $first $spacing]
    set injections {}
    set k 0
    foreach entry $plan at $times {
        set sign [expr {$k % 2 ? -1 : 1}]
        lappend injections [list [lindex $entry 0] $at [expr {$sign * ${-charge}}]]
        incr k
    }

    # The same pulses with both signs. Half their difference is the response
    # to one sign, free of even-order terms, and the two runs share their
    # time-step breakpoints, which keeps the simulator's own phase error low.
    set stop [expr {[lindex $times end] + ($spacing + 1) * $rest_period * 1.05}]
    set plus [transient $folder plus $name $current $stop $injections]
    set minus [transient $folder minus $name $current $stop \
        [lmap injection $injections {lreplace $injection 2 2 [expr {-[lindex $injection 2]}]}]]
    set base [isf::crossings $minus $phases $from $stop]
    set idle [isf::mean_period [dict get [isf::crossings $minus $first_phase $from $stop rising] $first_phase]]
    set pairs [isf::delays $base [isf::crossings $plus $phases $from $stop] $idle]
    set centres [lmap t $times {expr {$t + $ramp + 0.5 * $top}}]
    set shifts [isf::shifts $pairs $centres $idle ${-settle}]

    # Isf on the grid: measured where pulsed, interpolated between, zero where quiet
    set measured [dict create]
    foreach entry $plan injection $injections shift $shifts {
        lassign $entry device index x
        dict lappend measured $device [expr {$x + $offset - floor($x + $offset)}] [expr {0.5 * $shift / [lindex $injection 2]}]
    }
    # An n-side device sees what its p-side twin saw half a cycle before
    foreach device $devices {
        set grid [dict get $result $device fractions]
        set quiet [dict get $result $device quiet]
        set twin {}
        if {[dict exists $ring devices $device twin] && [dict exists $measured [dict get $ring devices $device twin]]} {
            set twin [isf::half_cycle [dict get $measured [dict get $ring devices $device twin]]]
            set mirrored [isf::interpolate [lmap {x h} $twin {set x}] [lmap {x h} $twin {set h}] $grid]
            dict set result $device twin_isf [lmap h $mirrored q $quiet {expr {$q ? 0.0 : $h}}]
        }
        set pulsed {}
        if {[dict exists $measured $device]} {
            set pulsed [dict get $measured $device]
        } elseif {${-twins} eq "mirrored" && $twin ne ""} {
            set pulsed $twin
        }
        set isf [lrepeat [llength $grid] 0.0]
        if {[llength $pulsed] > 0} {
            set isf [isf::interpolate [lmap {x h} $pulsed {set x}] [lmap {x h} $pulsed {set h}] $grid]
        }
        set isf [lmap h $isf q $quiet {expr {$q ? 0.0 : $h}}]
        dict set result $device isf $isf
        dict set result $device pulsed $pulsed
    }
    set offsets [lrange $frequencies 0 end-1]
    set noise [isf::frequency_noise [dict values $result] 7 $offsets]
    set channel [open [file join $folder ${name}_estimate.txt] w]
    dict for {device samples} $result {
        puts $channel [list $device $samples]
    }
    close $channel
    return [dict create period $idle frequencies $offsets frequency_noise $noise devices $result \
        injections [llength $injections]]
}
