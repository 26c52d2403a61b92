* saff
.subckt saff VDD VSS CLK INP INN Q QB
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
XMIP DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMIN DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMNP XP XN DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMNN XN XP DN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMPP XP XN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMRXP XP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMRDP DP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMRDN DN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMPIP AP INP CLK VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XMPIN AN INN CLK VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XMRAP AP VDD CLK VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
XMHP DP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XMSQ Q XP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
CT TAIL VSS 1f m=1
CDP DP VSS 0.5f m=1
CDN DN VSS 0.5f m=1
CXP XP VSS 1f m=1
.ends saff
