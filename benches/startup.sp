* startup: supply ramp from 0 V to bias settled and both rings oscillating

.include ../spice/channel.spice

* 1 us supply ramp; the dc value serves the operating point that the tails must reach
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vinp srcp 0 0.3
vinn srcn 0 0.3
rsp srcp inp 1k
rsn srcn inn 1k

* sample clock once the logic supply is up
vclk clkgen 0 pulse(0 {vdd} 1.1u 100p 100p 244.04n 488.28n)
rclk clkgen clks 50
vtest test 0 0
vtsel tsel 0 0

xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel

* logic inputs, a gate and some wire each
cdp0 dp0 0 5f
cdp1 dp1 0 5f
cdp2 dp2 0 5f
cdp3 dp3 0 5f
cdp4 dp4 0 5f
cdp5 dp5 0 5f
cdp6 dp6 0 5f
cdn0 dn0 0 5f
cdn1 dn1 0 5f
cdn2 dn2 0 5f
cdn3 dn3 0 5f
cdn4 dn4 0 5f
cdn5 dn5 0 5f
cdn6 dn6 0 5f
cckp ckp 0 5f
cckn ckn 0 5f

.save v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)
.save @m.xdut.xgm.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xgm.xmtn.msky130_fd_pr__pfet_01v8[id]

* a looser reltol halves the timepoints and moves the ring period by 0.2%; 11 us
* leaves a microsecond past the row's limit to see the tails stay settled
.options klu reltol=2e-3
.tran 1n 11u

.control
set num_threads=1
op
let tailp_op = @m.xdut.xgm.xmtp.msky130_fd_pr__pfet_01v8[id]
let tailn_op = @m.xdut.xgm.xmtn.msky130_fd_pr__pfet_01v8[id]
run
let tailp = @m.xdut.xgm.xmtp.msky130_fd_pr__pfet_01v8[id]
let tailn = @m.xdut.xgm.xmtn.msky130_fd_pr__pfet_01v8[id]
let tailp_target = 0 * tailp + op1.tailp_op
let tailn_target = 0 * tailn + op1.tailn_op
let ringp = v(xdut.php0) - v(xdut.php1)
let ringn = v(xdut.phn0) - v(xdut.phn1)
set wr_singlescale
set wr_vecnames
wrdata startup.txt tailp tailn tailp_target tailn_target ringp ringn
.endc
.end
