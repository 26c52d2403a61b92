* ring_ff: rest frequency at 100 uA with its samplers, and at 200 uA overload

.include ../spice/ring_ff.spice
.include ../spice/readout_ff.spice

vdd vdd 0 {vdd}
vsensering vdd vddring 0
vsenseread vdd vddread 0

* 100 uA into the mirror, as one side's share of the tails at rest
ibias vdd iin 100u

* sample clock from the logic domain, 100 ps edges through its driver
vclk clkgen 0 pulse(0 {vdd} 100n 100p 100p 244.04n 488.28n)
rclk clkgen clks 50

xdut vddring 0 iin php0 php1 php2 php3 php4 php5 php6 phn0 phn1 phn2 phn3 phn4 phn5 phn6 ring_ff
xread vddread 0 clks php0 php1 php2 php3 php4 php5 php6 phn0 phn1 phn2 phn3 phn4 phn5 phn6
+ d0 d1 d2 d3 d4 d5 d6 ck readout_ff

* the two sides of one stage pulled apart, so that the ring starts in its differential mode
.ic v(php0)={vdd} v(phn0)=0

.options klu
.tran 0.2n 1.4u

.control
set num_threads=1
run
let dp0 = v(php0)-v(phn0)
let cm0 = v(php0)+v(phn0)
meas tran period trig dp0 val=0 td=0.5u rise=1 targ dp0 val=0 td=0.5u rise=11
meas tran isink avg i(vsensering) from=0.5u to=1.4u
meas tran vrail avg v(xdut.rl) from=0.5u to=1.4u
meas tran vtop avg v(vddring) from=0.5u to=1.4u
meas tran dmax max dp0 from=0.5u to=1.4u
meas tran dmin min dp0 from=0.5u to=1.4u
meas tran cmmax max cm0 from=0.5u to=1.4u
meas tran cmmin min cm0 from=0.5u to=1.4u
let f0_mhz = 10 / period / 1e6
let vring = vtop - vrail
let isink_ua = isink * 1e6
let diff_swing = dmax - dmin
let cm_swing = (cmmax - cmmin) / 2
print f0_mhz vring isink_ua diff_swing cm_swing

alter ibias dc=200u
tran 0.2n 1.4u
let dp0 = v(php0)-v(phn0)
meas tran period_over trig dp0 val=0 td=0.5u rise=1 targ dp0 val=0 td=0.5u rise=11
let f_over_mhz = 10 / period_over / 1e6
print f_over_mhz
.endc
.end
