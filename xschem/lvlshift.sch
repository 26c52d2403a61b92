v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter: lvt PMOS pair on two ring phases, NMOS mirror, two inverters} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 350 -200 0 0 {name=MT W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 -200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 370 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {always on, acts as a resistor that caps the pair current at a few uA at tt} 440 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MIP W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {lvt, n-well on VDD; wide for speed at 0.5 V of swing, about 6 fF on its phase} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MIN W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MIP} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {mirror diode, minimum size so its node is fast} 90 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MM W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1:1 with MD, so COMP switches where INP crosses INN} 790 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MI1P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l22 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l23 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {first inverter, minimum size to load COMP lightly} 1490 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l25 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as wide as MI1P, so the trip point sits below mid-rail} 1490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MI2P W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output inverter for the counter input and its wire} 1490 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l34 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as MI2P} 1490 330 0 0 0.15 0.15 {}
T {COMP rises slowly at the crossing near VDD, where both inputs are almost off.
The low trip point of the first inverter sees that rise early and the fall late,
which keeps the CK duty cycle near half, also with a 0.5 V swing at ss and -40 C.} -320 300 0 0 0.18 0.18 {}
T {wire loads, estimated from a compact cell} 0 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 560 0 0 {name=CT m=1 value=1.5f}
C {devices/lab_pin.sym} 0 530 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 590 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {sources of the wide pair} 40 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 560 0 0 {name=CMIR m=1 value=0.5f}
C {devices/lab_pin.sym} 250 530 0 1 {name=l39 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 250 590 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {diode to mirror gate} 290 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 560 0 0 {name=CC m=1 value=1f}
C {devices/lab_pin.sym} 500 530 0 1 {name=l41 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 500 590 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {to the first inverter} 540 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 560 0 0 {name=CCB m=1 value=0.5f}
C {devices/lab_pin.sym} 750 530 0 1 {name=l43 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 750 590 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {between the inverters} 790 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 560 0 0 {name=CO m=1 value=1f}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {output wire in the cell} 1040 550 0 0 0.15 0.15 {}
