cosim smoke test of trovco_logic_a with square-wave ring clocks and their SAFF codes

.param vdd=1.8
.param ts={1/2.048e6}
.param tp={1/(2.048e6*(25 + 1/14))}
.param tn={1/(2.048e6*(20 + 13/14))}

.include ../../spice/logic.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clocks and reset
* Ring P makes 25 + 1/14 cycles a sample, so its phase state rises by one each
* sample, and ring N makes 20 + 13/14, so its state falls by one. Both sit in
* the middle of state 0 at the first CLKS rising edge (100.5 ns), and every
* valid output is 14*25 + 1 - (14*20 + 13) = 58.
vclks CLKS 0 pulse(0 {vdd} 100n 1n 1n {ts/2 - 1n} {ts})
vrst RST_N 0 pwl(0 0 300n 0 301n {vdd})
vckp CKP 0 pulse(0 {vdd} {100.5n - tp/28 - 5*tp - 0.1n} 0.2n 0.2n {tp/2 - 0.2n} {tp})
vckn CKN 0 pulse(0 {vdd} {100.5n - tn/28 - 4*tn - 0.1n} 0.2n 0.2n {tn/2 - 0.2n} {tn})

* SAFF codes, 5 ns after each CLKS rising edge
vdp0 DP0 0 pwl(0 0 105.5n 0 105.7n {vdd} 3523.47n {vdd} 3523.67n 0)
vdp1 DP1 0 pwl(0 {vdd} 593.781n {vdd} 593.981n 0 4011.75n 0 4011.95n {vdd})
vdp2 DP2 0 pwl(0 0 1082.06n 0 1082.26n {vdd} 4500.03n {vdd} 4500.23n 0)
vdp3 DP3 0 pwl(0 {vdd} 1570.34n {vdd} 1570.54n 0 4988.31n 0 4988.51n {vdd})
vdp4 DP4 0 pwl(0 0 2058.62n 0 2058.82n {vdd} 5476.59n {vdd} 5476.79n 0)
vdp5 DP5 0 pwl(0 {vdd} 2546.91n {vdd} 2547.11n 0)
vdp6 DP6 0 pwl(0 0 3035.19n 0 3035.39n {vdd})
vdn0 DN0 0 pwl(0 {vdd} 593.781n {vdd} 593.981n 0 4011.75n 0 4011.95n {vdd})
vdn1 DN1 0 pwl(0 0 105.5n 0 105.7n {vdd} 3523.47n {vdd} 3523.67n 0)
vdn2 DN2 0 pwl(0 0 3035.19n 0 3035.39n {vdd})
vdn3 DN3 0 pwl(0 {vdd} 2546.91n {vdd} 2547.11n 0)
vdn4 DN4 0 pwl(0 0 2058.62n 0 2058.82n {vdd} 5476.59n {vdd} 5476.79n 0)
vdn5 DN5 0 pwl(0 {vdd} 1570.34n {vdd} 1570.54n 0 4988.31n 0 4988.51n {vdd})
vdn6 DN6 0 pwl(0 0 1082.06n 0 1082.26n {vdd} 4500.03n {vdd} 4500.23n 0)

xlogic VDD VSS CLKS RST_N DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 CKP CKN TEST_EN TSEL_IN SCLK
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 VALID TEST TSEL SO trovco_logic_a
* test mode off
vtesten TEST_EN 0 0
vtselin TSEL_IN 0 0
vsclk SCLK 0 0
ctest TEST 0 1f
ctsel TSEL 0 1f
cso SO 0 1f

.options klu

.control
set num_threads=1
tran 0.1n 5.8u
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.data v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(out8) v(out9) v(out10) v(out11) v(valid) v(clks)
.endc

.end
