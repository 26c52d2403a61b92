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
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=MD W=672 L=25 nf=24 mult=1 ad=97.44 as=105.56 pd=678.96 ps=735.54 nrd=0.000431548 nrs=0.000431548 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {native thick-oxide diode, VGS near 0.35 V keeps the input devices saturated at fs and ff, 125 C, 1.62 V} 90 -30 0 0 0.15 0.15 {}
T {W/L near 27 in moderate inversion keeps the thermal noise low, 16,800 um2 each against flicker; 28 um fingers, the widest that latch-up allows between row taps} 90 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 0 0 0 {name=MS W=672 L=25 nf=24 mult=1 ad=97.44 as=105.56 pd=678.96 ps=735.54 nrd=0.000431548 nrs=0.000431548 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 sink, the ring's starving device, interdigitated with MD} 790 -20 0 0 0.15 0.15 {}
