# ring_ff layout: the ring's starving mirror beside seven feed-forward cascode stages and their wire channel

set out build/layout
file mkdir $out

cellname create ring_ff
load ring_ff
snap internal

# helpers and the mirror
source [file join [file dirname [file normalize [info script]]] mirror.tcl]

# Stages

# Each stage is a 16.75 um column right of the mirror's buses, with a PMOS row on top and an NMOS row
# 8.5 um below it, and the guard ring's bottom side runs on under the stages as their NMOS tap. The
# columns hold the stages in the folded order 0 6 1 5 2 4 3, so that no net, the wrap-around ones
# included, spans more than five columns. The ring's P side takes
# the left half of the column and its N side the right half, drawn as the mirror image of the P side
# about the column's centre line, so that both sides carry the same wiring. From the outside in, a half
# holds the main outer devices (M1 over M4), the main inner pair (M2 over M3), the auxiliary inner pair
# (M6 over M7) and the auxiliary outer devices (M5 over M8), and the N side holds M9..M16 in the same
# places. The m3 wire channel is centred on the two rows and runs over them, since the rows use no m3.
set stages 7
set order {0 6 1 5 2 4 3}
set x0 [expr {$ring_x + 9.5}]
set width 16.75
set y0 $ring_bottom
set yn [expr {$y0 + 6.0}]
set yp [expr {$yn + 8.5}]
set track_pitch 1.0
set x_end [expr {$x0 + $stages * $width}]
set x_shield [expr {$x0 - 1.5}]

# device columns of a half, distance from the stage's centre line: main outer, main inner, auxiliary
# inner, auxiliary outer
set columns {7.0 5.0 3.0 1.0}

# stages that each net of stage k reaches: the phase feeds the next two stages, the main internal nodes
# the next one and the auxiliary nodes the one after
proc place {k} { global order; return [lsearch $order $k] }
set reach {PH {0 1 2} MU {0 1} ML {0 1} AU {0 2} AL {0 2}}

# Channel lanes. Each net takes a lane over the columns it joins, and nets whose columns do not overlap
# share a lane, filled in column order. The lanes have a 1 um pitch and no shields, which costs less
# than a shield between every two tracks. The P nets take the lower half of the channel and
# the N nets the upper half in mirror order about one VSS shield, so that no P net runs beside its own
# N net, which swings against it, and both sides see the same neighbours.
set spans {}
foreach group {PH MU ML AU AL} {
    for {set k 0} {$k < $stages} {incr k} {
        set places {}
        foreach step [dict get $reach $group] {
            lappend places [place [expr {($k + $step) % $stages}]]
        }
        lappend spans [list $group$k [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
    }
}
set lanes {}
foreach span [lsort -integer -index 1 [lsort -integer -index 2 $spans]] {
    lassign $span net first last
    set lane 0
    while {$lane < [llength $lanes] && [lindex $lanes $lane] >= $first} {
        incr lane
    }
    if {$lane == [llength $lanes]} {
        lappend lanes $last
    } else {
        lset lanes $lane $last
    }
    dict set lane_of $net $lane
    dict set span_of $net [list $first $last]
    dict lappend nets_of $lane $net
}

# Neighbouring lanes couple wherever their nets overlap. Stage k swings 180 + 180/7 degrees after
# stage k - 1, so the lanes are stacked from lane 0 up, each time taking the lane whose nets swing
# most nearly with the last one's over their common columns.
proc lane_cost {lower upper} {
    global nets_of span_of
    set cost 0.0
    foreach a [dict get $nets_of $lower] {
        foreach b [dict get $nets_of $upper] {
            lassign [dict get $span_of $a] a1 a2
            lassign [dict get $span_of $b] b1 b2
            set overlap [expr {min($a2, $b2) - max($a1, $b1) + 1}]
            if {$overlap <= 0} continue
            set shift [expr {([string index $a end] - [string index $b end]) * (1 + 1.0 / 7) * acos(-1)}]
            set cost [expr {$cost + $overlap * (1 - cos($shift))}]
        }
    }
    return $cost
}
set stack {0}
set left [lrange [lsearch -all [lrepeat [llength $lanes] x] x] 1 end]
while {[llength $left]} {
    set best [lindex $left 0]
    foreach lane $left {
        if {[lane_cost [lindex $stack end] $lane] < [lane_cost [lindex $stack end] $best]} {
            set best $lane
        }
    }
    lappend stack $best
    set left [lsearch -all -inline -not $left $best]
}
dict for {net lane} $lane_of {
    dict set lane_of $net [lsearch $stack $lane]
}
set tracks [expr {2 * [llength $lanes] + 1}]
set track0 [expr {($yn + $yp - ($tracks - 1) * $track_pitch) / 2}]
set pad_p [expr {$yp - 3.445}]
set pad_n [expr {$yn + 3.4}]
set tap_p [expr {$yp - 2.8}]
set tap_n [expr {$yn + 2.8}]

proc track_of {net} {
    global track0 track_pitch lane_of tracks
    if {![regexp {^(PH|MU|ML|AU|AL)([PN])([0-6])$} $net -> group side index]} {
        error "ring_ff.tcl: no track for net $net"
    }
    set lane [dict get $lane_of $group$index]
    set slot [expr {$side eq "P" ? $lane : $tracks - 1 - $lane}]
    return [expr {$track0 + $slot * $track_pitch}]
}

# x of a point u from the centre line, on the side that is being drawn
proc at {u} {
    global centre sign
    return [expr {$centre + $sign * $u}]
}

# m2 stub from a via1 at (u, y) to the net's track
proc stub {u y net} {
    global taps
    set x [at $u]
    dict lappend taps $net $x
    set track [track_of $net]
    via1 $x $y
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track
    via2 $x $track
}

# inner pair's gates joined across the channel in m1, and tapped onto the net's track
proc gate_column {u net} {
    global pad_n pad_p taps
    set x [at $u]
    dict lappend taps $net $x
    set track [track_of $net]
    set y [expr {min(max($track, $pad_n), $pad_p)}]
    rect m1 [expr {$x - 0.15}] [expr {$pad_n - 0.075}] [expr {$x + 0.15}] [expr {$pad_p + 0.12}]
    via1 $x $y
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track
    via2 $x $track
}

# stage inputs INP INN MUP MLP MUN MLN FFP FFN AUP ALP AUN ALN, as in spice/ring_ff.spice
set inputs {
    {PHP6 PHN6 MUP6 MLP6 MUN6 MLN6 PHP5 PHN5 AUP5 ALP5 AUN5 ALN5}
    {PHP0 PHN0 MUP0 MLP0 MUN0 MLN0 PHP6 PHN6 AUP6 ALP6 AUN6 ALN6}
    {PHP1 PHN1 MUP1 MLP1 MUN1 MLN1 PHP0 PHN0 AUP0 ALP0 AUN0 ALN0}
    {PHP2 PHN2 MUP2 MLP2 MUN2 MLN2 PHP1 PHN1 AUP1 ALP1 AUN1 ALN1}
    {PHP3 PHN3 MUP3 MLP3 MUN3 MLN3 PHP2 PHN2 AUP2 ALP2 AUN2 ALN2}
    {PHP4 PHN4 MUP4 MLP4 MUN4 MLN4 PHP3 PHN3 AUP3 ALP3 AUN3 ALN3}
    {PHP5 PHN5 MUP5 MLP5 MUN5 MLN5 PHP4 PHN4 AUP4 ALP4 AUN4 ALN4}
}

# rails
rect li $ring_x [expr {$y0 - 0.165}] [expr {$ring_x + 2.0}] [expr {$y0 + 0.165}]
tap psd psc [expr {$ring_x + 2.0}] $y0 [expr {$x_end - 0.25}] $y0
rect m1 [expr {$bus_rl - 0.5}] [expr {$y0 + 1.0}] $x_end [expr {$y0 + 2.0}]
via1 $bus_rl [expr {$y0 + 1.5}]
via2 $bus_rl [expr {$y0 + 1.5}]
rect m3 [expr {$bus_rl - 0.5}] [expr {$y0 + 1.2}] [expr {$bus_rl + 0.5}] [expr {$last_row - 2.2}]
tap nsd nsc [expr {$x0 - 0.25}] [expr {$yp + 4.75}] [expr {$x_end - 0.25}] [expr {$yp + 4.75}]
rect m1 [expr {$x0 - 0.5}] [expr {$yp + 4.5}] $x_end [expr {$yp + 5.5}]
rect nwell [expr {$x0 - 0.8}] [expr {$yp - 4.3}] [expr {$x_end + 0.3}] [expr {$yp + 5.7}]

# wells tapped between the stages: n-taps on the VDD rail, p-taps in li on the bottom tap
for {set k 0} {$k <= $stages} {incr k} {
    set x [expr {$x0 - 0.25 + $k * $width}]
    tap nsd nsc $x [expr {$yp - 3.0}] $x [expr {$yp + 4.75}]
    tap psd psc $x $y0 $x [expr {$yn + 3.0}] 0
}

# shield between the halves of the channel
set y [expr {$track0 + ($tracks - 1) / 2 * $track_pitch}]
rect m3 $x_shield [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
rect m3 [expr {$x_shield - 0.3}] [expr {$y0 - 0.2}] [expr {$x_shield + 0.3}] [expr {$y + 0.15}]
via1 $x_shield $y0
via2 $x_shield $y0

lassign $columns main_outer main_inner aux_inner aux_outer
set main_jumper [expr {($main_outer + $main_inner) / 2}]
set output_jumper [expr {($main_inner + $aux_inner) / 2}]
set aux_jumper [expr {($aux_inner + $aux_outer) / 2}]
for {set k 0} {$k < $stages} {incr k} {
    set centre [expr {$x0 + [place $k] * $width + $width / 2 - 0.25}]
    lassign [lindex $inputs $k] inp inn mup mlp mun mln ffp ffn aup alp aun aln

    # P side to the left, N side to the right, the same drawing mirrored
    foreach {sign outputs gates} [list \
            -1 [list PHP$k MUP$k MLP$k AUP$k ALP$k] [list $inp $mlp $mup $ffn $aln $aun] \
            1 [list PHN$k MUN$k MLN$k AUN$k ALN$k] [list $inn $mln $mun $ffp $alp $aup]] {
        lassign $outputs output main_upper main_lower aux_upper aux_lower
        lassign $gates main_in main_pmos_gate main_nmos_gate aux_in aux_pmos_gate aux_nmos_gate

        # devices
        foreach u $columns {
            device pfet_01v8_lvt [at $u] $yp {w 6.25 l 0.8 nf 1 topc 0 botc 1}
            device nfet_01v8_lvt [at $u] $yn {w 6.25 l 0.8 nf 1 topc 1 botc 0}
        }

        # VDD and RL on the outer devices' sources
        foreach u [list [expr {$main_outer + 0.545}] [expr {$aux_outer - 0.545}]] {
            rect m1 [at [expr {$u - 0.115}]] [expr {$yp + 2.5}] [at [expr {$u + 0.115}]] [expr {$yp + 4.6}]
            rect m1 [at [expr {$u - 0.115}]] [expr {$y0 + 1.5}] [at [expr {$u + 0.115}]] [expr {$yn - 2.5}]
        }

        # series and output jumpers between neighbouring columns, in both rows
        foreach y [list $yp $yn] {
            foreach {outer inner} [list $main_outer $main_inner $main_inner $aux_inner $aux_inner $aux_outer] {
                rect m1 [at [expr {$inner + 0.5}]] [expr {$y - 0.3}] [at [expr {$outer - 0.5}]] [expr {$y + 0.3}]
            }
        }

        # Outputs: both drains of the inner pairs, and the four internal nodes. Each is tapped at the
        # row's inner edge on an m1 finger from its jumper, so that a node of the PMOS row and one of the
        # NMOS row are as far from the rows' middle line and the mirrored channel treats P and N alike.
        foreach {u y} [list $output_jumper $tap_p $output_jumper $tap_n \
                [expr {$main_jumper + 0.3}] $tap_p [expr {$main_jumper - 0.3}] $tap_n \
                [expr {$aux_jumper + 0.3}] $tap_p [expr {$aux_jumper - 0.3}] $tap_n] {
            set row [expr {$y > $yn + 4.25 ? $yp : $yn}]
            rect m1 [at [expr {$u - 0.15}]] [expr {$y + ($y > $row ? 0.2 : -0.2)}] [at [expr {$u + 0.15}]] $row
        }
        via1 [at $output_jumper] $tap_p
        via1 [at $output_jumper] $tap_n
        set track [track_of $output]
        rect m2 [at [expr {$output_jumper - 0.14}]] [expr {min($tap_n, $track)}] [at [expr {$output_jumper + 0.14}]] [expr {max($tap_p, $track)}]
        via2 [at $output_jumper] $track
        dict lappend taps $output [at $output_jumper]
        stub [expr {$main_jumper + 0.3}] $tap_p $main_upper
        stub [expr {$main_jumper - 0.3}] $tap_n $main_lower
        stub [expr {$aux_jumper + 0.3}] $tap_p $aux_upper
        stub [expr {$aux_jumper - 0.3}] $tap_n $aux_lower

        # inputs: inner gates across the channel, outer gates from their pads
        gate_column $main_inner $main_in
        gate_column $aux_inner $aux_in
        stub [expr {$main_outer + 0.23}] $pad_p $main_pmos_gate
        stub [expr {$main_outer - 0.23}] $pad_n $main_nmos_gate
        stub [expr {$aux_outer + 0.23}] $pad_p $aux_pmos_gate
        stub [expr {$aux_outer - 0.23}] $pad_n $aux_nmos_gate
    }
}

# Channel tracks, each from its first tap to its last. The shorter of a P and N pair is drawn as long
# as the other, within its columns, so that both carry the same wire.
foreach group {PH MU ML AU AL} {
    for {set k 0} {$k < $stages} {incr k} {
        foreach side {P N} {
            set xs [dict get $taps $group$side$k]
            set from($side) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set to($side) [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
        set length [expr {max($to(P) - $from(P), $to(N) - $from(N))}]
        lassign [dict get $span_of $group$k] first last
        set middle [expr {$x0 + $width / 2 - 0.25}]
        foreach side {P N} {
            set more [expr {$length - ($to($side) - $from($side))}]
            set room [expr {$middle + $last * $width + 7.6 - $to($side)}]
            set to($side) [expr {$to($side) + min($more, $room)}]
            set from($side) [expr {$from($side) - max(0, $more - $room)}]
            set y [track_of $group$side$k]
            rect m3 $from($side) [expr {$y - 0.15}] $to($side) [expr {$y + 0.15}]
            dict set ends $group$side$k $to($side)
        }
    }
}

# Labels

label_on VDD m1 [expr {$x0 - 0.5}] [expr {$yp + 4.5}] $x_end [expr {$yp + 5.5}] 1
label_on VSS m1 [expr {-$ring_x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$ring_x + 0.25}] [expr {$ring_bottom + 0.25}] 2
foreach side {P N} first {4 11} {
    for {set k 0} {$k < $stages} {incr k} {
        set y [track_of PH$side$k]
        set right [dict get $ends PH$side$k]
        label_on PH$side$k m3 [expr {$right - 1.0}] [expr {$y - 0.15}] $right [expr {$y + 0.15}] [expr {$first + $k}]
        foreach group {MU ML AU AL} {
            set y [track_of $group$side$k]
            set right [dict get $ends $group$side$k]
            label_on $group$side$k m3 [expr {$right - 1.0}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }
}
label_on RL m1 [expr {$bus_rl + 1.0}] [expr {$y0 + 1.0}] [expr {$bus_rl + 3.0}] [expr {$y0 + 2.0}]

finish ring_ff
