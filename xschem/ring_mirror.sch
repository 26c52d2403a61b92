v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring mirror: drain current in, ring current out} -320 -250 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=SINK}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MD W=960 L=16 nf=96 mult=1 ad=139.2 as=142.1 pd=987.84 ps=1008.42 nrd=0.000302083 nrs=0.000302083 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode, W/L = 60 keeps VGS near 0.52 V at 170 uA, ff and 125 C; 15360 um2 against flicker} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MS W=960 L=16 nf=96 mult=1 ad=139.2 as=142.1 pd=987.84 ps=1008.42 nrd=0.000302083 nrs=0.000302083 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 sink, the ring's starving device, interdigitated with MD} 790 -20 0 0 0.15 0.15 {}
