* levels: whole channel with its logic at five rising DC input levels

.include ../spice/channel.spice
.include ../spice/logic.spice

.param ts=488.28125n
.param fs_diff=0.2
.param edge0=100n

vdd vdd 0 {vdd}

* five levels at -0.8, -0.4, 0, 0.4 and 0.8 of full scale, each held for one settling and four measured samples
.param t1={edge0 + 7*ts + 5n}
.param t2={edge0 + 12*ts + 5n}
.param t3={edge0 + 17*ts + 5n}
.param t4={edge0 + 22*ts + 5n}
.param step=2n
vinp srcp 0 pwl(0 {0.3 - 0.4*fs_diff} {t1} {0.3 - 0.4*fs_diff} {t1 + step} {0.3 - 0.2*fs_diff}
+ {t2} {0.3 - 0.2*fs_diff} {t2 + step} 0.3 {t3} 0.3 {t3 + step} {0.3 + 0.2*fs_diff}
+ {t4} {0.3 + 0.2*fs_diff} {t4 + step} {0.3 + 0.4*fs_diff})
vinn srcn 0 pwl(0 {0.3 + 0.4*fs_diff} {t1} {0.3 + 0.4*fs_diff} {t1 + step} {0.3 + 0.2*fs_diff}
+ {t2} {0.3 + 0.2*fs_diff} {t2 + step} 0.3 {t3} 0.3 {t3 + step} {0.3 - 0.2*fs_diff}
+ {t4} {0.3 - 0.2*fs_diff} {t4 + step} {0.3 - 0.4*fs_diff})
rsp srcp inp 1k
rsn srcn inn 1k

* sample clock and reset from the logic domain; clkedge and clkres slow the clock for the cosimulation case
.param clkedge=100p clkres=50
vclk clkgen 0 pulse(0 {vdd} {edge0} {clkedge} {clkedge} {ts/2 - clkedge} {ts})
rclk clkgen clks {clkres}
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})

* test mode off
vtest test 0 0
vtsel tsel 0 0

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

.save v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) i(vdd) v(ckp) v(ckn)

* 0.4 ns steps at the default reltol keep this deck's figures where 0.2 ns puts them
* (doc/runtime.md). Gear moved the level means by 4% at reltol=5e-3.
.param tmax=0.4n
.options klu
.tran 1n 14.1u 0 {tmax}

.control
set num_threads=1
* the bridges force trtol to 1 unless it is set back here
set xtrtol=7
run
rusage tranpoints trantime
meas tran isupply avg i(vdd) from=1.5648u to=13.772u
let idd_ua = -isupply * 1e6
print idd_ua
linearize v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(ckp) v(ckn)
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(clks) v(valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(ckp) v(ckn)
.endc
.end
