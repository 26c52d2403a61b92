* trovco_logic in ngspice, through d_cosim and Verilator (build/rtl/trovco_cosim.so from make rtl)

.subckt trovco_logic_a VDD VSS CLKS RST_N DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6
+ CKP CKN TEST_EN TSEL_IN SCLK OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 VALID
+ TEST TSEL SO

* input bridges, threshold at half the supply above VSS
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
ain [%vd(CLKS VSS) %vd(RST_N VSS)
+ %vd(DP0 VSS) %vd(DP1 VSS) %vd(DP2 VSS) %vd(DP3 VSS) %vd(DP4 VSS) %vd(DP5 VSS) %vd(DP6 VSS)
+ %vd(DN0 VSS) %vd(DN1 VSS) %vd(DN2 VSS) %vd(DN3 VSS) %vd(DN4 VSS) %vd(DN5 VSS) %vd(DN6 VSS)
+ %vd(CKP VSS) %vd(CKN VSS) %vd(TEST_EN VSS) %vd(TSEL_IN VSS) %vd(SCLK VSS)]
+ [clks_d rst_n_d dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dp6_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d
+ ckp_d ckn_d test_en_d tsel_in_d sclk_d] logic_in

* logic, one input and one output vector in node order, first node on the top bit
* Outputs leave 1 ns after the logic acts. With 100 ps, d_cosim cut the analog step to
* the logic's time, and a step rejected after that sent the logic back in time (slow CLKS edges).
* Verilator runs inside ngspice. Icarus runs in a thread of its own that d_cosim wakes
* at every time point, which cost a third of a channel deck's CPU time.
.model logic_core d_cosim simulation="$ROOT/build/rtl/trovco_cosim.so"
+ delay=1n queue_size=512
acore [clks_d rst_n_d dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dp6_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d
+ ckp_d ckn_d test_en_d tsel_in_d sclk_d]
+ [out0_d out1_d out2_d out3_d out4_d out5_d out6_d out7_d out8_d out9_d out10_d out11_d valid_d
+ test_d tsel_d so_d]
+ logic_core

* output bridges, 0 to vdd from ground
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100p t_fall=100p
aout [out0_d out1_d out2_d out3_d out4_d out5_d out6_d out7_d out8_d out9_d out10_d out11_d valid_d
+ test_d tsel_d so_d]
+ [OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 VALID TEST TSEL SO] logic_out

.ends trovco_logic_a
