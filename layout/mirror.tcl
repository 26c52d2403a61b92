# Helpers of the ring layouts and the starving mirror, drawn the same for ring and ring_ff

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

# Moves the cell back to the origin, prints its size and Magic's DRC count, and writes it
proc finish {cell} {
    global base out
    box values 0 0 [um 2000] [um 2000]
    select area
    move w [um $base]
    move s [um $base]
    select clear

    select top cell
    set bbox [box values]
    set per_um [expr {[magic::u2i 1]}]
    puts "$cell: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / $per_um}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / $per_um}] um"
    drc catchup
    puts "$cell: [drc listall count total] Magic DRC errors"
    save $out/$cell.mag
    gds write $out/$cell.gds
    quit -noprompt
}
