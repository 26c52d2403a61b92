# Tests of scripts/idleview.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts idleview.tcl]
source [file join $support::root scripts figures.tcl]

set saff [figures::text [support::case idleview_saff.spice]]

test idleview-sampler {only the devices that the inputs see, clock low} -body {
    idleview::sampler $saff
} -result {.subckt saff_idle VDD VSS CLK INP INN Q QB
XMT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMIP DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMIN DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMRDP DP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMRDN DN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMPIP VSS INP VSS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XMPIN VSS INN VSS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
CT TAIL VSS 1f m=1
CDP DP VSS 0.5f m=1
CDN DN VSS 0.5f m=1
* outputs unused while the sampler is held
rq Q VSS 1meg
rqb QB VSS 1meg
.ends saff_idle}

test idleview-readout {samplers swapped, everything else kept} -body {
    idleview::readout [figures::text [support::case idleview_readout.spice]]
} -result {.subckt readout_idle VDD VSS CLKS PH0 PH1 D0 CK
xs0 VDD VSS CLKS PH0 PH1 D0 DB0 saff_idle
xlvl VDD VSS PH0 PH1 CK lvlshift
cw0 PH0 VSS 10f
.ends readout_idle}

test idleview-device-missing {a sampler without its tail is refused} -body {
    idleview::sampler [regsub -line {^XMT .*$} $saff {}]
} -returnCodes error -result {saff has no device XMT}

test idleview-ports {a sampler with other ports is refused} -body {
    idleview::sampler [string map {{INN Q QB} {INN Q}} $saff]
} -returnCodes error -result {saff has ports "VDD VSS CLK INP INN Q", not VDD VSS CLK INP INN Q QB}

test idleview-no-subckt {a netlist without the sampler} -body {
    idleview::sampler "* nothing\n.end\n"
} -returnCodes error -result {no subcircuit saff}

test idleview-no-ends {an unterminated subcircuit} -body {
    idleview::sampler [string map {{.ends saff} {}} $saff]
} -returnCodes error -result {subcircuit saff has no .ends}

test idleview-nothing-swapped {a readout without samplers is refused} -body {
    idleview::readout ".subckt readout VDD VSS\ncw0 VDD VSS 1f\n.ends readout\n"
} -returnCodes error -result {no instance of saff in readout}

# second mode
test idleview-readout-ff {readout_ff gets idle samplers and keeps its level shifter and loads} -body {
    idleview::readout [figures::text [support::case idleview_readout_ff.spice]] ff
} -result {.subckt readout_ff_idle VDD VSS CLKS PHP0 PHN0 D0 CK
xs0 VDD VSS CLKS PHP0 PHN0 D0 DB0 saff_idle
xlvl VDD VSS PHP0 PHN0 CK lvlshift
cwp0 PHP0 VSS 10f
cwn0 PHN0 VSS 10f
.ends readout_ff_idle}

test idleview-channel-ff {channel_ff takes readout_ff_idle and keeps its rings} -body {
    idleview::channel [figures::text [support::case idleview_channel_ff.spice]] ff
} -result {.subckt channel_ff_idle VDD VSS IIN CLKS D0 CK
xringp VDD VSS IIN PP0 PN0 ring_ff
xreadp VDD VSS CLKS PP0 PN0 D0 CK readout_ff_idle
.ends channel_ff_idle}

test idleview-channel-first {the first mode stays the default} -body {
    idleview::channel ".subckt channel VDD\nxreadp VDD readout\n.ends channel\n"
} -result ".subckt channel_idle VDD\nxreadp VDD readout_idle\n.ends channel_idle"

test idleview-channel-ff-on-first {the second mode finds no channel_ff in the first mode's netlist} -body {
    idleview::channel ".subckt channel VDD\nxreadp VDD readout\n.ends channel\n" ff
} -returnCodes error -result {no subcircuit channel_ff}

test idleview-readout-ff-first-samplers-only {a readout_ff whose samplers are already idle is refused} -body {
    idleview::readout ".subckt readout_ff VDD\nxs0 VDD saff_idle\n.ends readout_ff\n" ff
} -returnCodes error -result {no instance of saff in readout_ff}

test idleview-mode-unknown {an unknown mode is refused} -body {
    idleview::readout [figures::text [support::case idleview_readout_ff.spice]] second
} -returnCodes error -result {no mode second, only first and ff}

set supply [figures::text [support::case idleview_supply.sp]]

test idleview-ffdeck-instance {the idle channel moves to channel_ff_idle and keeps its ports} -body {
    lsearch -inline [split [idleview::ffdeck $supply] \n] xdut*
} -result {xdut vdd 0 inp inn clks test tsel dp0 dn0 ckp ckn channel_ff_idle}

test idleview-ffdeck-kick {the kick pulls the two sides of each ring's stage 0 apart at the deck's level} -body {
    lsearch -inline [split [idleview::ffdeck [string map {=1.8 =1.62} $supply]] \n] .ic*
} -result {.ic v(xdut.pp0)=1.62 v(xdut.pn0)=0 v(xdut.np0)=1.62 v(xdut.nn0)=0}

test idleview-ffdeck-probes {ring P reads PP0 - PN0 and ring N NP0 - NN0, not swapped} -body {
    lsearch -all -inline [split [idleview::ffdeck $supply] \n] let*
} -result {{let dp = v(xdut.pp0)-v(xdut.pn0)} {let dn = v(xdut.np0)-v(xdut.nn0)}}

test idleview-ffdeck-rest {every other line is kept as it was} -body {
    set kept {}
    foreach before [split $supply \n] after [split [idleview::ffdeck $supply] \n] {
        if {$before eq $after} {
            lappend kept $before
        }
    }
    list [llength [split $supply \n]] [llength $kept]
} -result {11 7}

test idleview-ffdeck-plain-channel {a deck of the running channel is refused} -body {
    idleview::ffdeck [string map {channel_idle channel} $supply]
} -returnCodes error -match glob -result {the instance xdut is not channel_idle*}

test idleview-ffdeck-no-instance {a deck without the idle channel is refused} -body {
    idleview::ffdeck [regsub -line {^xdut .*$} $supply {}]
} -returnCodes error -result {the deck has 0 channel_idle instances, not one}

test idleview-ffdeck-two-instances {a deck with the idle channel twice is refused} -body {
    idleview::ffdeck "$supply\nxdut vdd 0 a b channel_idle"
} -returnCodes error -result {the deck has 2 channel_idle instances, not one}

test idleview-ffdeck-no-kick {a deck without the ring kick is refused} -body {
    idleview::ffdeck [regsub -line {^\.ic .*$} $supply {}]
} -returnCodes error -result {the deck has 0 ring kicks, not one}

test idleview-ffdeck-uneven-kick {a kick that differs between the rings is refused} -body {
    idleview::ffdeck [string map {{xringn.p0)=1.8} {xringn.p0)=0}} $supply]
} -returnCodes error -match glob -result {the kick differs between the rings*}

test idleview-ffdeck-unmoved-node {a first-mode phase with no place in channel_ff is refused} -body {
    idleview::ffdeck "$supply\n.save v(xdut.php3)"
} -returnCodes error -match glob -result {no second-mode node for xdut.php3*}

test idleview-ffdeck-unmoved-internal {a first-mode ring's internal node is refused} -body {
    idleview::ffdeck "$supply\n.save v(xdut.xringp.rl)"
} -returnCodes error -match glob -result {no second-mode node*}
