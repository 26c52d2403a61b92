cosim test-mode check of trovco_logic_a with square-wave ring clocks

.param vdd=1.8
.param ts={1/2.048e6}
.param edge0=100n
.param sclk_start={edge0 + 72*ts + 50n}

.include ../../spice/logic.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clocks, reset and test request with TSEL_IN low, so TEST must rise and TSEL stay low
vclks CLKS 0 pulse(0 {vdd} {edge0} 1n 1n {ts/2 - 1n} {ts})
vrst RST_N 0 pwl(0 0 150n 0 151n {vdd})
vtesten TEST_EN 0 {vdd}
vtselin TSEL_IN 0 0
vsclk SCLK 0 pulse(0 {vdd} {sclk_start} 0.2n 0.2n 4.8n 10n)

* ring clocks at 97.3 and 41.9 MHz, SAFF words held
vckp CKP 0 pulse(0 {vdd} 3.1n 0.2n 0.2n 4.94n 10.277n)
vckn CKN 0 pulse(0 {vdd} 7.7n 0.2n 0.2n 11.73n 23.866n)
vdp DP 0 0
vdn DN 0 0

xlogic VDD VSS CLKS RST_N DP DP DP DP DP DP DP DN DN DN DN DN DN DN CKP CKN TEST_EN TSEL_IN SCLK
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 VALID TEST TSEL SO trovco_logic_a

.options klu
.tran 0.1n {sclk_start + 400n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata cosim_test.data v(clks) v(sclk) v(so) v(test) v(tsel) v(ckp) v(ckn)
.endc

.end
