v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor: lvt pair, split tails, 5 kOhm between the sources} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=DRP}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=DRN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTP W=200 L=10 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail, 10 x MP4 of bias, 2000 um2 and about 0.35 V overdrive for low flicker and thermal noise} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MTN W=200 L=10 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail, as MTP} 790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MIP W=1600 L=2 nf=160 mult=1 ad=232 as=234.9 pd=1646.4 ps=1666.98 nrd=0.00018125 nrs=0.00018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=DRP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {wide for gm near weak inversion; L = 2 lifts Vt for the bottom window at ff, 125 C} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MIN W=1600 L=2 nf=160 mult=1 ad=232 as=234.9 pd=1646.4 ps=1666.98 nrd=0.00018125 nrs=0.00018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l13 sig_type=std_logic lab=DRN}
C {devices/lab_pin.sym} 680 300 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 270 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input, as MIP} 790 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 150 0 0 {name=RDEG L=20.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 120 0 1 {name=l17 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 400 180 0 1 {name=l18 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 150 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {5 kOhm at typical} 490 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=CSP m=1 value=20f}
C {devices/lab_pin.sym} 0 570 0 1 {name=l20 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {source wire, 20 fF} 40 590 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 600 0 0 {name=CSN m=1 value=20f}
C {devices/lab_pin.sym} 300 570 0 1 {name=l22 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 300 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {source wire, 20 fF} 340 590 0 0 0.15 0.15 {}
