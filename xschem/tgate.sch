v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate, closed with EN high} -320 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {carries the 0.2 to 0.4 V input at about 800 Ohm; 0.23 um2 keeps injected charge under 1 fC} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {complement, conducts only near VDD} 790 -20 0 0 0.15 0.15 {}
