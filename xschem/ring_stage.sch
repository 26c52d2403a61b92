v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode ring stage: inner inverter between an outer PMOS and NMOS,
the outer pair gated from the previous stage's internal nodes} -300 -420 0 0 0.3 0.3 {}
T {20 um2 each, 80 um2 a stage.
W/L = 25/0.8 keeps Vring near 1 V at 100 uA at every
corner, so the sink keeps 0.5 V or more at ss_cold} 200 -300 0 0 0.22 0.22 {}
T {outer P: mostly on, gate near RL} 120 -220 0 0 0.2 0.2 {}
T {inner P: equal to outer, as in the reference cell} 120 -110 0 0 0.2 0.2 {}
T {inner N: same W/L as P, Vring sets the balance} 120 60 0 0 0.2 0.2 {}
T {outer N: mostly on, gate near VDD} 120 170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=RL}
C {devices/ipin.sym} -300 -230 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -300 -200 0 0 {name=p5 lab=PIN}
C {devices/ipin.sym} -300 -170 0 0 {name=p6 lab=NIN}
C {devices/opin.sym} -240 -120 0 0 {name=p7 lab=OUT}
C {devices/opin.sym} -240 -90 0 0 {name=p8 lab=POUT}
C {devices/opin.sym} -240 -60 0 0 {name=p9 lab=NOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=M1 W=25 L=0.8 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l2 lab=NIN}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l4 lab=POUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -90 0 0 {name=M2 W=25 L=0.8 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l5 lab=POUT}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 100 -90 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l8 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 60 0 0 {name=M3 W=25 L=0.8 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 60 60 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 100 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 100 90 0 1 {name=l12 lab=NOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 170 0 0 {name=M4 W=25 L=0.8 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 140 0 1 {name=l13 lab=NOUT}
C {devices/lab_pin.sym} 60 170 0 0 {name=l14 lab=PIN}
C {devices/lab_pin.sym} 100 170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 100 200 0 1 {name=l16 lab=RL}
