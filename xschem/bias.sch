v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with a start-up leg} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP4 W=20 L=10 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference diode, 10 uA, a tenth of a tail at its L and current density} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP3 W=5 L=10 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {quarter of MP4, 2.5 uA into MN1} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 W=160 L=4 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {16 x MN1 at 4 x its current, so RB takes n Vt ln 4; L = 4 against DIBL as VDD moves} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN1 W=10 L=4 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 300 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {reference diode} 790 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 550 0 0 {name=RB L=23 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 520 0 1 {name=l17 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 0 580 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 550 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {sets 10 uA in MP4, about 5.5 kOhm} 90 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l20 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 770 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {start-up pull-up, under 1 uA} 90 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MS3 W=20 L=4 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l24 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 680 800 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 830 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {2 x MN1, holds KICK low once the core runs} 790 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MS1 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l29 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {weak pull-down on VBP, so the tails do not overshoot at start-up} 1490 780 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1100 0 0 {name=CBN m=1 value=5f}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {wire, 5 fF} 40 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1100 0 0 {name=CSR m=1 value=3f}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l34 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {wire, 3 fF} 340 1090 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1100 0 0 {name=CKICK m=1 value=2f}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l36 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {wire, 2 fF} 640 1090 0 0 0.15 0.15 {}
