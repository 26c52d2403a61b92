* ring: rest frequency at 100 uA with its samplers, and at 200 uA overload

.include ../spice/ring.spice
.include ../spice/readout.spice

vdd vdd 0 {vdd}
vsensering vdd vddring 0
vsenseread vdd vddread 0

* 100 uA into the mirror, as one side's share of the tails at rest
ibias vdd iin 100u

* sample clock from the logic domain, 100 ps edges through its driver
vclk clkgen 0 pulse(0 {vdd} 100n 100p 100p 244.04n 488.28n)
rclk clkgen clks 50

xdut vddring 0 iin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring
xread vddread 0 clks ph0 ph1 ph2 ph3 ph4 ph5 ph6 d0 d1 d2 d3 d4 d5 d6 ck readout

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
