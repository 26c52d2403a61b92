v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler with NMOS and PMOS inputs a buffered set-keeper output latch} -320 -400 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail, regular Vt so it leaks little while CLK is low} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {lvt input, the lowest NMOS threshold in the kit; small to keep kickback low} 90 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l9 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 680 150 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 180 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {as MIP} 790 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=DP}
T {cross-coupled NMOS, regenerates once DP and DN part} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 720 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l20 sig_type=std_logic lab=DN}
T {as MNP} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l24 sig_type=std_logic lab=XP}
T {cross-coupled PMOS, pulls the losing side back to VDD} 90 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l26 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l28 sig_type=std_logic lab=XN}
T {as MPP} 790 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l32 sig_type=std_logic lab=XP}
T {reset while CLK is low, minimum size} 1490 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l36 sig_type=std_logic lab=XN}
T {as MRXP} 1490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MRDP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l40 sig_type=std_logic lab=DP}
T {resets DP too; charged only through MNP, it kept the last input's trace} 1490 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MRDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l44 sig_type=std_logic lab=DN}
T {as MRDP} 1490 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MPIP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l48 sig_type=std_logic lab=AP}
T {lvt PMOS input for crossings near the bottom of the swing, source on CLK so it is off in reset} 2190 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 150 0 0 {name=MPIN W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l49 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l52 sig_type=std_logic lab=AN}
T {as MPIP} 2890 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=MRAP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l53 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l56 sig_type=std_logic lab=CLK}
T {clears AP to CLK while CLK is low; long, so it adds little while CLK is high} 2190 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MRAN W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l57 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l60 sig_type=std_logic lab=CLK}
T {as MRAP} 2890 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l61 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l62 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {folds the PMOS side onto DP: the lower INN charges AN first and pulls DP down} 2190 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l65 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l66 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as MHP, AP onto DN} 2890 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MBPP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 550 0 0 {name=l70 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 580 0 1 {name=l72 sig_type=std_logic lab=SET}
T {buffer; XP and XN see equal loads whatever the latch holds} 90 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l73 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} -20 700 0 0 {name=l74 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 700 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {buffer NMOS, minimum size} 90 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 550 0 0 {name=MBNP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 520 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 550 0 0 {name=l78 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 550 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 580 0 1 {name=l80 sig_type=std_logic lab=RST}
T {as MBPP} 790 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l81 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 680 700 0 0 {name=l82 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 700 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 730 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as MBPN} 790 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSQB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l86 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 900 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {SET pulls QB low, so Q goes high} 90 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MSQ W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 900 0 0 {name=l90 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 720 900 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 930 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MSQB, RST pulls Q low} 790 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MKPQ W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l94 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l96 sig_type=std_logic lab=Q}
T {keeper PMOS, long so the set devices override it} 90 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MKNQ W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l97 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l98 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {keeper NMOS, minimum size} 90 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MKPQB W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l102 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l104 sig_type=std_logic lab=QB}
T {as MKPQ} 790 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=MKNQB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l105 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l106 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MKNQ} 790 1230 0 0 0.15 0.15 {}
T {wire loads, estimated from a compact cell} 1400 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 560 0 0 {name=CT m=1 value=1f}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l109 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {tail node} 1440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 560 0 0 {name=CDP m=1 value=0.5f}
C {devices/lab_pin.sym} 1650 530 0 1 {name=l111 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1650 590 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {short drain wire} 1690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 560 0 0 {name=CDN m=1 value=0.5f}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l113 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {short drain wire} 1940 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2150 560 0 0 {name=CXP m=1 value=1f}
C {devices/lab_pin.sym} 2150 530 0 1 {name=l115 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2150 590 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {to the cross pair and buffer} 2190 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 560 0 0 {name=CXN m=1 value=1f}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l117 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2400 590 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {to the cross pair and buffer} 2440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2650 560 0 0 {name=CAP m=1 value=0.5f}
C {devices/lab_pin.sym} 2650 530 0 1 {name=l119 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2650 590 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {to MHN} 2690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2900 560 0 0 {name=CAN m=1 value=0.5f}
C {devices/lab_pin.sym} 2900 530 0 1 {name=l121 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2900 590 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {to MHP} 2940 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3150 560 0 0 {name=CQ m=1 value=1f}
C {devices/lab_pin.sym} 3150 530 0 1 {name=l123 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3150 590 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {output wire in the cell} 3190 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3400 560 0 0 {name=CQB m=1 value=1f}
C {devices/lab_pin.sym} 3400 530 0 1 {name=l125 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3400 590 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {output wire in the cell} 3440 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3650 560 0 0 {name=CS m=1 value=0.5f}
C {devices/lab_pin.sym} 3650 530 0 1 {name=l127 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3650 590 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {buffer to latch} 3690 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 3900 560 0 0 {name=CR m=1 value=0.5f}
C {devices/lab_pin.sym} 3900 530 0 1 {name=l129 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3900 590 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {buffer to latch} 3940 550 0 0 0.15 0.15 {}
