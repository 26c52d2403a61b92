* readout: seven samplers, the ring clock level shifter and equal phase loads

.subckt readout VDD VSS CLKS PH0 PH1 PH2 PH3 PH4 PH5 PH6 D0 D1 D2 D3 D4 D5 D6 CK

* sampler k compares phase k with phase k+1
xs0 VDD VSS CLKS PH0 PH1 D0 DB0 saff
xs1 VDD VSS CLKS PH1 PH2 D1 DB1 saff
xs2 VDD VSS CLKS PH2 PH3 D2 DB2 saff
xs3 VDD VSS CLKS PH3 PH4 D3 DB3 saff
xs4 VDD VSS CLKS PH4 PH5 D4 DB4 saff
xs5 VDD VSS CLKS PH5 PH6 D5 DB5 saff
xs6 VDD VSS CLKS PH6 PH0 D6 DB6 saff

* ring clock, high while PH0 is above PH1
xlvl VDD VSS PH0 PH1 CK lvlshift

* The level shifter hangs one lvt PMOS gate (4/0.35) on PH0 and on PH1.
* The same gate with source, drain and well on VDD loads each other phase. PH0 drives the
* mirror side, whose gate draws about 3 fF less charge in saturation, so it gets a 1.9 um trim.
xtrim0 VDD PH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 sa=0 sb=0 sd=0
xdummy2 VDD PH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummy3 VDD PH3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummy4 VDD PH4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummy5 VDD PH5 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdummy6 VDD PH6 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* readout wiring, 10 fF a phase
cw0 PH0 VSS 10f
cw1 PH1 VSS 10f
cw2 PH2 VSS 10f
cw3 PH3 VSS 10f
cw4 PH4 VSS 10f
cw5 PH5 VSS 10f
cw6 PH6 VSS 10f
.ends readout
