* testmode: free-running edge counts over 64 sample clocks with the input forced, scanned out on SO

.include ../spice/channel.spice
.include ../spice/logic.spice

.param ts=488.28125n
.param edge0=100n
.param sclk_period=10n

* TEST rises on CLKS edge 2, the window runs from edge 6 to edge 70 and the counts are
* ready at edge 72, so SCLK starts just after it
.param sclk_start={edge0 + 72*ts + 50n}
.param stop={sclk_start + 40*sclk_period}

vdd vdd 0 {vdd}
vinp srcp 0 0.3
vinn srcn 0 0.3
rsp srcp inp 1k
rsn srcn inn 1k

* sample clock, reset, test request with VTH on INP, and a fast scan clock after the window
vclk clkgen 0 pulse(0 {vdd} {edge0} 100p 100p {ts/2 - 100p} {ts})
rclk clkgen clks 50
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})
vtesten test_en 0 {vdd}
vtselin tsel_in 0 {vdd}
vsclk sclkgen 0 pulse(0 {vdd} {sclk_start} 100p 100p {sclk_period/2 - 100p} {sclk_period})
rsclk sclkgen sclk 50

xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel
xlogic vdd 0 clks rst_n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn test_en tsel_in sclk
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 valid test tsel so trovco_logic_a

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
cso so 0 5f

.ic v(xdut.xringp.p0)={vdd} v(xdut.xringn.p0)={vdd}
.save v(clks) v(sclk) v(so) v(test) v(tsel) v(ckp) v(ckn)

* Each count is compared with its own ring's edges, which do not depend on the two
* rings' relative phase, so this deck runs on gear at reltol=5e-3 with 1 ns steps.
.options klu method=gear reltol=5e-3
.tran 1n {stop} 0 1n

.control
set num_threads=1
* the bridges force trtol to 1 unless it is set back here
set xtrtol=7
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(clks) v(sclk) v(so) v(test) v(tsel) v(ckp) v(ckn)
.endc
.end
