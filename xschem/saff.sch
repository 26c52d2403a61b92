v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler with NMOS and PMOS inputs and NOR latch} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail, regular Vt so it leaks little while CLK is low} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {lvt input, the lowest NMOS threshold in the kit; small to keep kickback low} 90 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l9 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 680 150 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 180 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MIP} 790 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, regenerates once DP and DN part} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MNP} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l23 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS, pulls the losing side back to VDD} 90 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l26 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l27 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {as MPP} 790 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l31 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reset while CLK is low, minimum size} 1490 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {as MRXP} 1490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MRDP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l39 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {resets DP too, so no earlier decision is remembered} 1490 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MRDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l43 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {as MRDP} 1490 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MBPP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {buffer; XP and XN see equal loads whatever the latch holds} 90 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MBPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l49 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} -20 650 0 0 {name=l50 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 680 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {buffer NMOS, minimum size} 90 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MBNP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 530 0 1 {name=l55 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 720 500 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as MBPP} 790 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 1 {name=l57 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 680 650 0 0 {name=l58 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 680 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MBPN} 790 630 0 0 0.15 0.15 {}
T {The latch gates load XP and XN by an amount that depends on the stored state.
The buffers keep that off the sense nodes. Without them a 1 mV input was read as the previous decision.} -900 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MQP1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 850 0 0 {name=l62 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 20 880 0 1 {name=l63 sig_type=std_logic lab=QTOP}
C {devices/lab_pin.sym} 20 850 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NOR latch, series PMOS twice the NMOS width} 90 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MQP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=QTOP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MQP1} 90 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MQN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l70 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {NOR latch NMOS, minimum size} 90 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MQN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l74 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MQN1} 90 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 850 0 0 {name=MQBP1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 850 0 0 {name=l78 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 720 880 0 1 {name=l79 sig_type=std_logic lab=QBTOP}
C {devices/lab_pin.sym} 720 850 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {as MQP1} 790 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MQBP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l81 sig_type=std_logic lab=QBTOP}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l82 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l83 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {as MQP1} 790 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1150 0 0 {name=MQBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l86 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 720 1180 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MQN1} 790 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MQBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l89 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MQN1} 790 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MCKP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l202 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l203 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {clock inverter for the PMOS side, skewed so CLKB falls early} 2190 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MCKN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l205 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l206 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {wide, so AP and AN are released soon after CLK rises} 2190 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MPIP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l210 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l211 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {lvt PMOS input for crossings near the bottom of the swing, shortest lvt PMOS; 0.42 um was too weak at ss_cold} 2190 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MPIN W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l214 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l215 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {as MPIP} 2890 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l217 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l218 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l219 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {switch on the drain side, so SP stays at VDD in reset and draws no current} 2190 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 150 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l221 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l222 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l223 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {as MSP} 2890 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MRAP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l225 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l226 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {holds AP at VSS while CLK is low, minimum size} 2890 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MRAN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l229 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l230 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {as MRAP} 2890 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l233 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l234 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {folds the PMOS side onto DP: the lower INN charges AN first and pulls DP down; lvt to start early} 2190 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 800 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l237 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l238 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {as MHP, AP onto DN} 2890 780 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 760 0 0 {name=CSP m=1 value=0.2f}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l241 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1400 790 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {shared diffusion} 1440 750 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 760 0 0 {name=CSN m=1 value=0.2f}
C {devices/lab_pin.sym} 1650 730 0 1 {name=l243 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1650 790 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {shared diffusion} 1690 750 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 760 0 0 {name=CAP m=1 value=0.5f}
C {devices/lab_pin.sym} 1900 730 0 1 {name=l245 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1900 790 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {to MHN} 1940 750 0 0 0.15 0.15 {}
C {devices/capa.sym} 2150 1060 0 0 {name=CAN m=1 value=0.5f}
C {devices/lab_pin.sym} 2150 1030 0 1 {name=l247 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2150 1090 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {to MHP} 2190 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 1060 0 0 {name=CCKB m=1 value=0.5f}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l249 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {to the switches and resets} 2440 1050 0 0 0.15 0.15 {}
T {wire loads, estimated from a compact cell} 1400 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 560 0 0 {name=CT m=1 value=1f}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l93 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {tail node, 1 fF} 1440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 560 0 0 {name=CDP m=1 value=0.5f}
C {devices/lab_pin.sym} 1650 530 0 1 {name=l95 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1650 590 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {short drain wire} 1690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 560 0 0 {name=CDN m=1 value=0.5f}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l97 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {short drain wire} 1940 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2150 560 0 0 {name=CXP m=1 value=1f}
C {devices/lab_pin.sym} 2150 530 0 1 {name=l99 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2150 590 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {to the cross pair and buffer} 2190 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 560 0 0 {name=CXN m=1 value=1f}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l101 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2400 590 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {to the cross pair and buffer} 2440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2650 560 0 0 {name=CS m=1 value=0.5f}
C {devices/lab_pin.sym} 2650 530 0 1 {name=l103 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2650 590 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {buffer to latch} 2690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2900 560 0 0 {name=CR m=1 value=0.5f}
C {devices/lab_pin.sym} 2900 530 0 1 {name=l105 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2900 590 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {buffer to latch} 2940 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3150 560 0 0 {name=CQT m=1 value=0.2f}
C {devices/lab_pin.sym} 3150 530 0 1 {name=l107 sig_type=std_logic lab=QTOP}
C {devices/lab_pin.sym} 3150 590 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {inside the series pair} 3190 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3400 560 0 0 {name=CQBT m=1 value=0.2f}
C {devices/lab_pin.sym} 3400 530 0 1 {name=l109 sig_type=std_logic lab=QBTOP}
C {devices/lab_pin.sym} 3400 590 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {inside the series pair} 3440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3650 560 0 0 {name=CQ m=1 value=1f}
C {devices/lab_pin.sym} 3650 530 0 1 {name=l111 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3650 590 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {output wire in the cell} 3690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3900 560 0 0 {name=CQB m=1 value=1f}
C {devices/lab_pin.sym} 3900 530 0 1 {name=l113 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3900 590 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {output wire in the cell} 3940 550 0 0 0.15 0.15 {}
