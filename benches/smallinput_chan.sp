* smallinput channel: whole channel with its logic at one constant input

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
.include @LOGIC@

.param ts=488.28125n
.param edge0=100n
.param din=@DIN@

vinp srcp 0 {0.3 + din/2}
vinn srcn 0 {0.3 - din/2}
rsp srcp inp 1k
rsn srcn inn 1k

* same instance order as the reference deck, so a mismatch sample draws the same devices
xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel
xlogic vdd 0 clks rst_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn test_en tsel_in sclk
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 valid logic_test logic_tsel so trovco_logic_a
* test inputs low, test outputs on a small load and not wired to the channel
vtesten test_en 0 0
vtselin tsel_in 0 0
vsclk sclk 0 0
clogictest logic_test 0 1f
clogictsel logic_tsel 0 1f
cso so 0 1f

vdd vdd 0 {vdd}

* sample clock and reset from the logic domain, test mode off
vclk clkgen 0 pulse(0 {vdd} {edge0} 100p 100p {ts/2 - 100p} {ts})
rclk clkgen clks 50
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})
vtest test 0 0
vtsel tsel 0 0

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

.ic v(xdut.xringp.p0)={vdd} v(xdut.xringn.p0)={vdd}
.save v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)
.save v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)

* Steps of at most 0.2 ns at the default reltol keep the two rings' relative phase (rows
* small_input). Gear at reltol=2e-3 with 1 ns steps locked them together.
.options klu
.tran 1n @TSTOP@ 0 0.2n

.control
set num_threads=1
* the bridges force trtol to 1 unless it is set back here
set xtrtol=7
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata @PHASES@ v(xdut.php0) v(xdut.php1) v(xdut.phn0) v(xdut.phn1)
linearize v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
wrdata @COUNTS@ v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
.endc
.end
