* model: ring with its samplers at one input current, frequency over four sample periods

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/readout.spice

vdd vdd 0 {vdd}
ibias vdd iin @CURRENT@

* sample clock from the logic domain, 100 ps edges through its driver
vclk clkgen 0 pulse(0 {vdd} 100n 100p 100p {244.140625n - 100p} 488.28125n)
rclk clkgen clks 50

xdut vdd 0 iin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring
xread vdd 0 clks ph0 ph1 ph2 ph3 ph4 ph5 ph6 d0 d1 d2 d3 d4 d5 d6 ck readout

* one ring edge forced so that it leaves its symmetric point at once
.ic v(xdut.p0)={vdd}

.control
save ph0 ph1 xdut.rl
tran 0.1n @STOP@ 0 0.1n
let d01 = v(ph0) - v(ph1)
let rl = v(xdut.rl)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ d01 rl
.endc
.end
