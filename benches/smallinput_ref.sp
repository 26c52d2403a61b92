* smallinput reference: both rings and their transconductor without the logic

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice

vdd vdd 0 {vdd}
vinp srcp 0 {0.3 + @DIN@/2}
vinn srcn 0 {0.3 - @DIN@/2}
rsp srcp inp 1k
rsn srcn inn 1k

* same instance order as the channel deck, so a mismatch sample draws the same devices
xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel

* samplers clocked as in the channel, since their state changes the phase load
vclk clkgen 0 pulse(0 {vdd} 100n 100p 100p {244.140625n - 100p} 488.28125n)
rclk clkgen clks 50
vtest test 0 0
vtsel tsel 0 0
cckp ckp 0 5f
cckn ckn 0 5f

.ic v(xdut.xringp.p0)={vdd} v(xdut.xringn.p0)={vdd}
.save v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)

* Tolerances at which the rings' relative phase has converged (doc/failures/rings-locked-by-the-simulator.md)
.options klu
.tran 0.2n @TSTOP@

.control
set num_threads=1
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata @PHASES@ v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)
.endc
.end
