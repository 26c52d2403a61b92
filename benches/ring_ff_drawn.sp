* ring_ff_drawn: rest frequency of the drawn feed-forward ring at 100 uA and 200 uA, with the readout's gate loads

.include ../spice/ring_ff.spice

vdd vdd 0 {vdd}
vsensering vdd vddring 0

* 100 uA into the mirror, as one side's share of the tails at rest
ibias vdd iin 100u

xdut vddring 0 iin php0 php1 php2 php3 php4 php5 php6 phn0 phn1 phn2 phn3 phn4 phn5 phn6 ring_ff

* Each phase carries what spice/readout_ff.spice hangs on it: the NMOS (lvt 1/0.15 um) and PMOS
* (lvt 1/0.35 um) input gates of one sampler, one level-shifter or dummy PMOS gate (lvt 4/0.35 um) and
* 10 fF of wiring, and PHP0 also the 1.9 um trim. The samplers' and the level shifter's own nodes are
* not in this bench, since the readout is not drawn, so their devices sit with source and drain on their
* own rail.
.subckt phase_load ph vdd vss
xn vss ph vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp vdd ph vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xg vdd ph vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cw ph vss 10f
.ends phase_load

xlp0 php0 vdd 0 phase_load
xlp1 php1 vdd 0 phase_load
xlp2 php2 vdd 0 phase_load
xlp3 php3 vdd 0 phase_load
xlp4 php4 vdd 0 phase_load
xlp5 php5 vdd 0 phase_load
xlp6 php6 vdd 0 phase_load
xln0 phn0 vdd 0 phase_load
xln1 phn1 vdd 0 phase_load
xln2 phn2 vdd 0 phase_load
xln3 phn3 vdd 0 phase_load
xln4 phn4 vdd 0 phase_load
xln5 phn5 vdd 0 phase_load
xln6 phn6 vdd 0 phase_load
xtrim0 vdd php0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 sa=0 sb=0 sd=0

* the two sides of one stage pulled apart, so that the ring starts in its differential mode
.ic v(php0)={vdd} v(phn0)=0

.options klu
.tran 0.2n 1.4u

.control
set num_threads=1
run
let dp0 = v(php0)-v(phn0)
meas tran period trig dp0 val=0 td=0.5u rise=1 targ dp0 val=0 td=0.5u rise=11
meas tran isink avg i(vsensering) from=0.5u to=1.4u
meas tran vrail avg v(xdut.rl) from=0.5u to=1.4u
meas tran vtop avg v(vddring) from=0.5u to=1.4u
let f0_mhz = 10 / period / 1e6
let vring = vtop - vrail
let isink_ua = isink * 1e6
print f0_mhz vring isink_ua

alter ibias dc=200u
tran 0.2n 1.4u
let dp0 = v(php0)-v(phn0)
meas tran period_over trig dp0 val=0 td=0.5u rise=1 targ dp0 val=0 td=0.5u rise=11
let f_over_mhz = 10 / period_over / 1e6
print f_over_mhz
.endc
.end
