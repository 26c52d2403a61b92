# ring layout: interdigitated starving mirror beside seven cascode stages and their wire channel

set out build/layout
file mkdir $out

cellname create ring
load ring
snap internal

# The kit's generators always draw at the origin, so the ring is built 1 mm away and moved back at the end.
set base 1000.0

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    global base
    box values [um [expr {$base + min($x1, $x2)}]] [um [expr {$base + min($y1, $y2)}]] \
        [um [expr {$base + max($x1, $x2)}]] [um [expr {$base + max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# tap strip along a horizontal or vertical centre line, 0.5 um wide, with li and optionally m1 on top
proc tap {diff contact x1 y1 x2 y2 {metal 1}} {
    if {$y1 == $y2} {
        rect $diff [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
        rect $contact [expr {$x1 - 0.04}] [expr {$y1 - 0.085}] [expr {$x2 + 0.04}] [expr {$y1 + 0.085}]
        rect li [expr {$x1 - 0.12}] [expr {$y1 - 0.165}] [expr {$x2 + 0.12}] [expr {$y1 + 0.165}]
        if {!$metal} return
        rect mcon [expr {$x1 - 0.04}] [expr {$y1 - 0.085}] [expr {$x2 + 0.04}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    } else {
        rect $diff [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.04}] [expr {$x1 + 0.085}] [expr {$y2 + 0.04}]
        rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.12}] [expr {$x1 + 0.165}] [expr {$y2 + 0.12}]
        if {!$metal} return
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.04}] [expr {$x1 + 0.085}] [expr {$y2 + 0.04}]
        rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    }
}

# kit device, placed with the centre of its gates at (x, y)
proc device {kind x y params} {
    global base
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults {guard 0} $params]
    box values -300um -300um 300um 300um
    select area [dict get {nfet_01v8_lvt nfetlvt pfet_01v8_lvt pfetlvt nfet_05v0_nvt mvnnfet} $kind]
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select area
    set scale [expr {[lindex [box values] 2] / 300.0}]
    set dx [expr {$base + $x - ($gx1 + $gx2) / 2.0 / $scale}]
    set dy [expr {$base + $y - ($gy1 + $gy2) / 2.0 / $scale}]
    move e [um $dx]
    move n [um $dy]
    select clear
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Mirror

# Each row is one 14-finger native thick-oxide device whose drains are wired to MD (IIN) or MS (RL) in
# pairs. The end fingers are dummies on VSS. Rows alternate the pair order, so both devices share one
# centroid over every two rows. Few wide fingers keep the devices that every channel simulation
# evaluates few. The taps above and below each row must reach every point of its diffusion within
# 15 um (LU.2), so 28 um is near the widest finger: 30 um fails, and so does a wider tap gap.
set finger_w 28.0
set half_w [expr {$finger_w / 2}]
set pitch_finger 25.29
set rows 4
set tap_above 0.85
set tap_below 0.7
set pitch_row [expr {$finger_w + $tap_above + $tap_below}]
set ring_x [expr {7 * $pitch_finger + 1.47}]
set ring_bottom [expr {-$half_w - $tap_below}]
set ring_top [expr {($rows - 1) * $pitch_row + $half_w + $tap_above}]
set bus_iin [expr {$ring_x + 3.0}]
set bus_rl [expr {$ring_x + 5.5}]
set order_even {A B B A A B}
set order_odd {B A A B B A}

proc column {j} { global pitch_finger; return [expr {($j - 7) * $pitch_finger}] }
proc finger {k} { global pitch_finger; return [expr {($k - 6.5) * $pitch_finger}] }

for {set r 0} {$r < $rows} {incr r} {
    set cy [expr {$r * $pitch_row}]
    device nfet_05v0_nvt 0 $cy [list w $finger_w l 25 nf 14 topc 1 botc 0]
    set pad [expr {$cy + $half_w + 0.275}]

    # row lines: VSS, MD drain, MS drain, gate
    rect m2 [expr {-$ring_x - 0.2}] [expr {$cy + 2.3}] [expr {[column 14] + 0.2}] [expr {$cy + 3.1}]
    rect m2 [expr {[column 2] - 0.2}] [expr {$cy - 0.4}] [expr {$bus_iin + 0.5}] [expr {$cy + 0.4}]
    rect m2 [expr {[column 2] - 0.2}] [expr {$cy - 3.1}] [expr {$bus_rl + 0.5}] [expr {$cy - 2.3}]
    rect m2 [expr {[finger 12] - 0.2}] [expr {$pad + 0.625}] [expr {$bus_iin + 0.5}] [expr {$pad + 1.025}]
    via1 [expr {-$ring_x}] [expr {$cy + 2.7}]
    via2 $bus_iin $cy
    via2 $bus_iin [expr {$pad + 0.825}]
    via2 $bus_rl [expr {$cy - 2.7}]

    # sources and dummy ends to VSS
    foreach j {0 1 3 5 7 9 11 13 14} {
        via1 [column $j] [expr {$cy + 2.7}]
    }
    set order [expr {$r % 2 ? $order_odd : $order_even}]
    for {set pair 0} {$pair < 6} {incr pair} {
        set x [column [expr {2 * $pair + 2}]]
        if {[lindex $order $pair] eq "A"} {
            via1 $x $cy
        } else {
            via1 $x [expr {$cy - 2.7}]
        }
    }

    # active gates joined on top, dummy gates to VSS
    rect m1 [expr {[column 1] + 0.165}] [expr {$pad - 0.115}] [expr {[column 13] - 0.165}] [expr {$pad + 0.275}]
    rect m1 [expr {[finger 12] - 0.3}] [expr {$pad - 0.115}] [expr {[finger 12] + 0.3}] [expr {$pad + 1.125}]
    via1 [finger 12] [expr {$pad + 0.825}]
    foreach k {0 13} {
        via1 [finger $k] $pad
        rect m2 [expr {[finger $k] - 0.2}] [expr {$cy + 3.0}] [expr {[finger $k] + 0.2}] [expr {$pad + 0.125}]
    }
}

# Guard ring and row taps in thick-oxide p-tap, so that the thick-oxide area generated around the
# devices covers the whole mirror in one piece. The row taps and the top side are li only, clear of
# the gate lines' m1.
for {set r 0} {$r < $rows - 1} {incr r} {
    set y [expr {$r * $pitch_row + $half_w + $tap_above}]
    tap mvpsd mvpsc -$ring_x $y $ring_x $y 0
}
tap mvpsd mvpsc -$ring_x $ring_bottom $ring_x $ring_bottom
tap mvpsd mvpsc -$ring_x $ring_top $ring_x $ring_top 0
tap mvpsd mvpsc -$ring_x $ring_bottom -$ring_x $ring_top
tap mvpsd mvpsc $ring_x $ring_bottom $ring_x $ring_top

# mirror buses, m3
set last_row [expr {($rows - 1) * $pitch_row}]
label_on IIN m3 [expr {$bus_iin - 0.5}] -0.5 [expr {$bus_iin + 0.5}] [expr {$last_row + $half_w + 1.4}] 3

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

# back to the origin
box values 0 0 [um 2000] [um 2000]
select area
move w [um $base]
move s [um $base]
select clear

select top cell
set bbox [box values]
set per_um [expr {[magic::u2i 1]}]
puts "ring: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / $per_um}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / $per_um}] um"
drc catchup
puts "ring: [drc listall count total] Magic DRC errors"
save $out/ring.mag
gds write $out/ring.gds
quit -noprompt
