v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Plain ring stage: one current-starved inverter, for comparison with ring_stage} -300 -300 0 0 0.3 0.3 {}
T {40 um2 each, 80 um2 a stage as in ring_stage,
at the same L of 0.8 um} 200 -220 0 0 0.22 0.22 {}
T {wire loads, estimated} 360 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -190 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=RL}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -240 -60 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -90 0 0 {name=M1 W=50 L=0.8 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 100 -90 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l4 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 60 0 0 {name=M2 W=50 L=0.8 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 60 60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 100 60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 100 90 0 1 {name=l8 lab=RL}
C {devices/capa.sym} 400 30 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 400 0 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 400 60 0 1 {name=l10 lab=VSS}
T {phase wire to the next stage and the samplers} 420 20 0 0 0.15 0.15 {}
