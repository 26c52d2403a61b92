v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test levels: VDD/7.5 and VDD/5 with EN high, no current with EN low} -320 -350 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=VTL}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=VTH}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RTOP L=71.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {72 kOhm} 90 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RMID L=5.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l4 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 0 280 0 1 {name=l5 sig_type=std_logic lab=VTL}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {6 kOhm} 90 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RBOT L=11.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l7 sig_type=std_logic lab=VTL}
C {devices/lab_pin.sym} 0 530 0 1 {name=l8 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} -20 500 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {12 kOhm} 90 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MEN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=l10 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 380 750 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 780 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 750 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {foot switch, about 100 Ohm on against 12 kOhm} 490 730 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 0 0 0 {name=CTH m=1 value=10f}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l14 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 700 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {line to two shunt switches, 10 fF} 740 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 250 0 0 {name=CTL m=1 value=10f}
C {devices/lab_pin.sym} 700 220 0 1 {name=l16 sig_type=std_logic lab=VTL}
C {devices/lab_pin.sym} 700 280 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {line to two shunt switches, 10 fF} 740 240 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 500 0 0 {name=CFOOT m=1 value=1f}
C {devices/lab_pin.sym} 700 470 0 1 {name=l18 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 700 530 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {wire, 1 fF} 740 490 0 0 0.15 0.15 {}
