* ring_drawn: rest frequency of the drawn ring at 100 uA, and at 200 uA overload, with the readout's gate loads

.include ../spice/ring.spice

vdd vdd 0 {vdd}
vsensering vdd vddring 0

* 100 uA into the mirror, as one side's share of the tails at rest
ibias vdd iin 100u

xdut vddring 0 iin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring

* Each phase carries what the readout hangs on it: the NMOS (lvt 1/0.15 um) and PMOS (lvt 1/0.35 um) input
* gates of two samplers, one level-shifter or dummy PMOS gate (lvt 4/0.35 um) and 10 fF of wiring. The
* samplers' clocked nodes are not in this bench, since the readout is not drawn, so their devices sit
* with source and drain on their own rail.
.subckt phase_load ph vdd vss
xna vss ph vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xnb vss ph vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xpa vdd ph vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xpb vdd ph vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp vdd ph vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cw ph vss 10f
.ends phase_load

xl0 ph0 vdd 0 phase_load
xl1 ph1 vdd 0 phase_load
xl2 ph2 vdd 0 phase_load
xl3 ph3 vdd 0 phase_load
xl4 ph4 vdd 0 phase_load
xl5 ph5 vdd 0 phase_load
xl6 ph6 vdd 0 phase_load

* one ring edge forced so that it leaves its symmetric point at once
.ic v(xdut.p0)={vdd}

.options klu
.tran 0.2n 1.4u

.control
set num_threads=1
run
let d01 = v(ph0)-v(ph1)
meas tran period trig d01 val=0 td=0.5u rise=1 targ d01 val=0 td=0.5u rise=11
meas tran isink avg i(vsensering) from=0.5u to=1.4u
meas tran vrail avg v(xdut.rl) from=0.5u to=1.4u
meas tran vtop avg v(vddring) from=0.5u to=1.4u
let f0_mhz = 10 / period / 1e6
let vring = vtop - vrail
let isink_ua = isink * 1e6
print f0_mhz vring isink_ua

alter ibias dc=200u
tran 0.2n 1.4u
let d01 = v(ph0)-v(ph1)
meas tran period_over trig d01 val=0 td=0.5u rise=1 targ d01 val=0 td=0.5u rise=11
let f_over_mhz = 10 / period_over / 1e6
print f_over_mhz
.endc
.end
