* slowclock: whole channel with its logic at two DC levels, sample clock with 1 ns edges through 2 kOhm

.include ../spice/channel.spice
.include ../spice/logic.spice

.param ts=488.28125n
.param fs_diff=0.2
.param edge0=100n

vdd vdd 0 {vdd}

* -0.4 and +0.4 of full scale, each held for one settling and two measured samples
.param t1={edge0 + 4*ts + 5n}
.param step=2n
.param stop={edge0 + 8.6*ts}
vinp srcp 0 pwl(0 {0.3 - 0.2*fs_diff} {t1} {0.3 - 0.2*fs_diff} {t1 + step} {0.3 + 0.2*fs_diff})
vinn srcn 0 pwl(0 {0.3 + 0.2*fs_diff} {t1} {0.3 + 0.2*fs_diff} {t1 + step} {0.3 - 0.2*fs_diff})
rsp srcp inp 1k
rsn srcn inn 1k

* slow sample clock: 1 ns edges through 2 kOhm into the fourteen samplers
vclk clkgen 0 pulse(0 {vdd} {edge0} 1n 1n {ts/2 - 1n} {ts})
rclk clkgen clks 2k
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})

* test mode off
vtest test 0 0
vtsel tsel 0 0

xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel
xlogic vdd 0 clks rst_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn test_en tsel_in sclk
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 valid logic_test logic_tsel so trovco_logic_a
vtesten test_en 0 0
vtselin tsel_in 0 0
vsclk sclk 0 0
clogictest logic_test 0 1f
clogictsel logic_tsel 0 1f
cso so 0 1f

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

.save v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)

* The trapezoidal rule of the other channel decks, since the hazard that this deck guards
* lives in their step control. Levels 0.8 of full scale apart keep the rings far from
* locking, so steps of 0.5 ns serve where those decks need 0.2 ns.
.options klu
.tran 1n {stop} 0 0.5n

.control
set num_threads=1
* the bridges force trtol to 1 unless it is set back here
set xtrtol=7
run
rusage tranpoints trantime
linearize v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
set wr_singlescale
set wr_vecnames
wrdata slowclock.txt v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)
.endc
.end
