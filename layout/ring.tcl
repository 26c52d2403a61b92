# ring layout: interdigitated starving mirror beside seven cascode stages and their wire channel

set out build/layout
file mkdir $out

cellname create ring
load ring
snap internal

# helpers and the mirror
source [file join [file dirname [file normalize [info script]]] mirror.tcl]

# Stages

# Stage k sits at x0 + k * width, right of the mirror's buses, and the guard ring's bottom side runs on
# under the stages as their NMOS tap. The P row holds M1 (NIN) and M2 (IN), the N row M4 (PIN) and
# M3 (IN). Between the rows runs the wire channel: one full-width m3 track a net, N0..N6, PH0..PH6 and
# P0..P6 from the bottom, with a VSS shield on either side of every track. Every stage-to-stage wire,
# the feedback from stage 6 included, so has the same length and neighbours, and the long tracks do
# not couple neighbouring phases, which swing the other way.
set stages 7
set x0 [expr {$ring_x + 9.5}]
set width 7.0
set y0 $ring_bottom
set yn [expr {$y0 + 15.0}]
set yp [expr {$y0 + 70.0}]
set track0 [expr {$y0 + 29.0}]
set track_pitch 0.65
set tracks 43
set x_end [expr {$x0 + $stages * $width}]
set x_shield [expr {$x0 - 1.5}]

proc track {group index} {
    global track0 track_pitch
    set first [dict get {N 1 PH 15 P 29} $group]
    return [expr {$track0 + ($first + 2 * $index) * $track_pitch}]
}

proc track_of {net} {
    if {![regexp {^(PH|P|N)([0-6])$} $net -> group index]} {
        error "ring.tcl: no track for net $net"
    }
    return [track $group $index]
}

# stage inputs IN, PIN, NIN, as in spice/ring.spice
set inputs {
    {PH6 P6 N6}
    {PH0 P0 N0}
    {PH1 P1 N1}
    {PH2 P2 N2}
    {PH3 P3 N3}
    {PH4 P4 N4}
    {PH5 P5 N5}
}

# rails
rect li $ring_x [expr {$y0 - 0.165}] [expr {$ring_x + 2.0}] [expr {$y0 + 0.165}]
tap psd psc [expr {$ring_x + 2.0}] $y0 [expr {$x_end - 0.25}] $y0
rect m1 [expr {$bus_rl - 0.5}] [expr {$y0 + 1.0}] $x_end [expr {$y0 + 2.0}]
via1 $bus_rl [expr {$y0 + 1.5}]
via2 $bus_rl [expr {$y0 + 1.5}]
rect m3 [expr {$bus_rl - 0.5}] [expr {$y0 + 1.2}] [expr {$bus_rl + 0.5}] [expr {$last_row - 2.2}]
tap nsd nsc [expr {$x0 - 0.25}] [expr {$yp + 13.75}] [expr {$x_end - 0.25}] [expr {$yp + 13.75}]
rect m1 [expr {$x0 - 0.5}] [expr {$yp + 13.5}] [expr {$x_end}] [expr {$yp + 14.5}]
rect nwell [expr {$x0 - 0.8}] [expr {$yp - 13.0}] [expr {$x_end + 0.3}] [expr {$yp + 14.7}]

# wells tapped between the stages: n-taps on the VDD rail, p-taps in li on the bottom tap
for {set k 0} {$k <= $stages} {incr k} {
    set x [expr {$x0 - 0.25 + $k * $width}]
    tap nsd nsc $x [expr {$yp - 12.5}] $x [expr {$yp + 13.75}]
    tap psd psc $x $y0 $x [expr {$yn + 12.5}] 0
}

# channel tracks and their shields
foreach group {N PH P} {
    for {set k 0} {$k < $stages} {incr k} {
        set y [track $group $k]
        rect m3 [expr {$x0 - 0.9}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    }
}
for {set t 0} {$t < $tracks} {incr t 2} {
    set y [expr {$track0 + $t * $track_pitch}]
    rect m3 $x_shield [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
}
rect m3 [expr {$x_shield - 0.3}] [expr {$y0 - 0.2}] [expr {$x_shield + 0.3}] [expr {$track0 + ($tracks - 1) * $track_pitch + 0.15}]
via1 $x_shield $y0
via2 $x_shield $y0

for {set k 0} {$k < $stages} {incr k} {
    set x [expr {$x0 + $k * $width}]
    lassign [lindex $inputs $k] in pin nin

    # devices
    device pfet_01v8_lvt [expr {$x + 1.5}] $yp {w 25 l 0.8 nf 1 topc 0 botc 1}
    device pfet_01v8_lvt [expr {$x + 5.0}] $yp {w 25 l 0.8 nf 1 topc 0 botc 1}
    device nfet_01v8_lvt [expr {$x + 1.5}] $yn {w 25 l 0.8 nf 1 topc 1 botc 0}
    device nfet_01v8_lvt [expr {$x + 5.0}] $yn {w 25 l 0.8 nf 1 topc 1 botc 0}

    # VDD and RL
    rect m1 [expr {$x + 0.84}] [expr {$yp + 12.0}] [expr {$x + 1.07}] [expr {$yp + 13.6}]
    rect m1 [expr {$x + 0.84}] [expr {$y0 + 1.5}] [expr {$x + 1.07}] [expr {$yn - 12.0}]

    # POUT and NOUT jumpers, with their stubs to the P and N tracks
    rect m1 [expr {$x + 2.0}] [expr {$yp - 0.3}] [expr {$x + 4.5}] [expr {$yp + 0.3}]
    rect m1 [expr {$x + 2.0}] [expr {$yn - 0.3}] [expr {$x + 4.5}] [expr {$yn + 0.3}]
    via1 [expr {$x + 3.25}] $yp
    via1 [expr {$x + 3.25}] $yn
    rect m2 [expr {$x + 3.11}] [track P $k] [expr {$x + 3.39}] $yp
    rect m2 [expr {$x + 3.11}] $yn [expr {$x + 3.39}] [track N $k]
    via2 [expr {$x + 3.25}] [track P $k]
    via2 [expr {$x + 3.25}] [track N $k]

    # OUT: M2 and M3 drains, tapped onto its PH track
    via1 [expr {$x + 5.545}] [expr {$yp - 6.0}]
    via1 [expr {$x + 5.545}] [expr {$yn + 6.0}]
    rect m2 [expr {$x + 5.405}] [expr {$yn + 6.0}] [expr {$x + 5.685}] [expr {$yp - 6.0}]
    via2 [expr {$x + 5.545}] [track PH $k]

    # IN: both inner gates
    rect m1 [expr {$x + 4.85}] [expr {$yn + 12.7}] [expr {$x + 5.15}] [expr {$yp - 12.7}]
    via1 [expr {$x + 5.0}] [track_of $in]
    via2 [expr {$x + 5.0}] [track_of $in]

    # NIN: outer PMOS gate, stub down from its pad
    set pad_p [expr {$yp - 12.82}]
    via1 [expr {$x + 1.27}] $pad_p
    rect m2 [expr {$x + 1.13}] [track_of $nin] [expr {$x + 1.41}] $pad_p
    via2 [expr {$x + 1.27}] [track_of $nin]

    # PIN: outer NMOS gate, stub up from its pad
    set pad_n [expr {$yn + 12.775}]
    via1 [expr {$x + 1.73}] $pad_n
    rect m2 [expr {$x + 1.59}] $pad_n [expr {$x + 1.87}] [track_of $pin]
    via2 [expr {$x + 1.73}] [track_of $pin]
}

# Labels

label_on VDD m1 [expr {$x0 - 0.5}] [expr {$yp + 13.5}] $x_end [expr {$yp + 14.5}] 1
label_on VSS m1 [expr {-$ring_x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$ring_x + 0.25}] [expr {$ring_bottom + 0.25}] 2
for {set k 0} {$k < $stages} {incr k} {
    set y [track PH $k]
    label_on PH$k m3 [expr {$x_end - 1.0}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}] [expr {4 + $k}]
    set y [track P $k]
    label_on P$k m3 [expr {$x_end - 1.0}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    set y [track N $k]
    label_on N$k m3 [expr {$x_end - 1.0}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
}
label_on RL m1 [expr {$bus_rl + 1.0}] [expr {$y0 + 1.0}] [expr {$bus_rl + 3.0}] [expr {$y0 + 2.0}]

finish ring
