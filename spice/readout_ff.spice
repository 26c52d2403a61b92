* readout_ff: seven samplers across the two sides, the ring clock level shifter and equal phase loads

.subckt readout_ff VDD VSS CLKS PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PHN0 PHN1 PHN2 PHN3 PHN4 PHN5 PHN6 D0 D1 D2 D3 D4 D5 D6 CK

* sampler k compares the two sides of stage k
xs0 VDD VSS CLKS PHP0 PHN0 D0 DB0 saff
xs1 VDD VSS CLKS PHP1 PHN1 D1 DB1 saff
xs2 VDD VSS CLKS PHP2 PHN2 D2 DB2 saff
xs3 VDD VSS CLKS PHP3 PHN3 D3 DB3 saff
xs4 VDD VSS CLKS PHP4 PHN4 D4 DB4 saff
xs5 VDD VSS CLKS PHP5 PHN5 D5 DB5 saff
xs6 VDD VSS CLKS PHP6 PHN6 D6 DB6 saff

* ring clock, high while PHP0 is above PHN0
xlvl VDD VSS PHP0 PHN0 CK lvlshift

* The level shifter hangs one lvt PMOS gate (4/0.35) on PHP0 and on PHN0, and the same gate
* with source, drain and well on VDD loads every other phase. PHP0 drives the mirror side,
* whose gate draws less charge in saturation, so it gets the 1.9 um trim of readout.
xtrim0 VDD PHP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 sa=0 sb=0 sd=0
xdummyp1 VDD PHP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyp2 VDD PHP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyp3 VDD PHP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyp4 VDD PHP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyp5 VDD PHP5 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyp6 VDD PHP6 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn1 VDD PHN1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn2 VDD PHN2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn3 VDD PHN3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn4 VDD PHN4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn5 VDD PHN5 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummyn6 VDD PHN6 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* readout wiring, 10 fF a phase
cwp0 PHP0 VSS 10f
cwp1 PHP1 VSS 10f
cwp2 PHP2 VSS 10f
cwp3 PHP3 VSS 10f
cwp4 PHP4 VSS 10f
cwp5 PHP5 VSS 10f
cwp6 PHP6 VSS 10f
cwn0 PHN0 VSS 10f
cwn1 PHN1 VSS 10f
cwn2 PHN2 VSS 10f
cwn3 PHN3 VSS 10f
cwn4 PHN4 VSS 10f
cwn5 PHN5 VSS 10f
cwn6 PHN6 VSS 10f
.ends readout_ff
