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
