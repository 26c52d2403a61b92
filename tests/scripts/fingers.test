# Tests of scripts/fingers.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts fingers.tcl]
source [file join $support::root scripts figures.tcl]

set mirror [figures::text [support::case fingers_mirror.spice]]

test fingers-merge {fingers joined in either orientation, dummies dropped, other widths kept} -body {
    fingers::merge $mirror
} -result {* mirror cut from an extraction
.subckt mirror VDD VSS IIN RL
X0 IIN IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=8.12 pd=56.58 as=6.06 ps=38.29 w=56 l=25 nf=2
X3 RL IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=8.12 pd=56.58 as=8.12 ps=56.58 w=56 l=25 nf=2
X4 RL IIN VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=4.06 pd=28.29 as=4.06 ps=28.29 w=14 l=25 nf=1
X5 VDD RL VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=0.8 nf=1
C0 IIN RL 1.5f
.ends mirror
}

test fingers-reversed-first {a reversed finger first keeps its own drain} -body {
    fingers::merge [join {
        ".subckt m A B"
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15"
        "X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=1 l=0.15"
        ".ends m"} \n]
} -result ".subckt m A B\nX1 B G A VSS sky130_fd_pr__nfet_01v8 ad=31 pd=42 as=13 ps=24 w=2 l=0.15 nf=2\n.ends m"

test fingers-number {suffixes} -body {
    list [fingers::number 2.03688k] [fingers::number 1.5meg] [fingers::number 3u] [fingers::number 7]
} -result {2036.88 1500000.0 3e-6 7.0}

test fingers-garbled-number {a garbled parameter fails} -body {
    fingers::merge ".subckt m A\nX1 A G A VSS sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends m"
} -returnCodes error -result {"1x" is not a number}

test fingers-no-width {a device without a width fails} -body {
    fingers::merge ".subckt m A\nX1 A G B VSS sky130_fd_pr__nfet_01v8 l=0.15\n.ends m"
} -returnCodes error -match glob -result {device without w: *}

test fingers-unbalanced {a subcircuit without .ends fails} -body {
    fingers::merge ".subckt m A\nX1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -returnCodes error -result {unbalanced .subckt and .ends}

set coupled [join {
    {.subckt r A B C VSS}
    {C1 A B 0.2f}
    {C2 A C 3e-16}
    {C3 B C 2f}
    {C4 A VSS 5f}
    {C5 C VSS 1.5e-15}
    {.ends r}
} \n]

test fingers-lump {couplings under the limit go to VSS on both nets, summed a net; larger ones stay} -body {
    lassign [fingers::lump $coupled 1e-15 VSS] text moved
    list $moved [lrange [split $text \n] 1 end]
} -result {2 {{C3 B C 2f} {C4 A VSS 5f} {C5 C VSS 1.5e-15} {Clump_A A VSS 5e-16} {Clump_B B VSS 2e-16} {Clump_C C VSS 3e-16} {.ends r}}}

test fingers-lump-limit {the limit is strict: a coupling at it stays, one under it moves} -body {
    lassign [fingers::lump $coupled 2e-15 VSS] text moved
    list $moved [lsearch -inline [split $text \n] C3*]
} -result {2 {C3 B C 2f}}

test fingers-lump-higher {a limit above every coupling moves all three} -body {
    lindex [fingers::lump $coupled 3e-15 VSS] 1
} -result 3

test fingers-lump-garbled {a garbled capacitance fails} -body {
    fingers::lump ".subckt r A B VSS\nC1 A B 2x\nC2 A VSS 1f\n.ends r" 1e-15 VSS
} -returnCodes error -result {"2x" is not a number}

test fingers-lump-no-ground {a netlist where nothing reaches the ground net fails} -body {
    fingers::lump ".subckt r A B GND\nC1 A B 0.2f\nC2 A GND 1f\n.ends r" 1e-15 VSS
} -returnCodes error -result {no capacitor touches VSS}

test fingers-lump-bad-limit {a limit that is not a positive number fails} -body {
    fingers::lump $coupled -1 VSS
} -returnCodes error -result {lump limit "-1" is not a positive number}

test fingers-missing-file {the command refuses a missing netlist and writes nothing} -body {
    set target [support::path fingers_out.spice]
    file delete -force $target
    set code [catch {exec tclsh [file join $support::root scripts fingers.tcl] [support::path no_such.spice] $target} message]
    list $code [file exists $target]
} -result {1 0}
