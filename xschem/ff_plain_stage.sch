v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Plain feed-forward stage: main and auxiliary inverters on each side, for comparison with ff_stage} -200 -380 0 0 0.3 0.3 {}
T {10 um2 a device, 80 um2 a stage as in ff_stage, at the same L of 0.8 um} -200 -320 0 0 0.22 0.22 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=RL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M1 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M2 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 lab=RL}
N 20 -30 20 0 {lab=OUTP}
N 20 0 20 30 {lab=OUTP}
N -20 -60 -20 0 {lab=INP}
N -20 0 -20 60 {lab=INP}
N -100 0 -20 0 {lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=M3 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M4 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 520 60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 90 0 1 {name=l8 lab=RL}
N 520 -30 520 0 {lab=OUTP}
N 520 0 520 30 {lab=OUTP}
N 480 -60 480 0 {lab=FFN}
N 480 0 480 60 {lab=FFN}
N 400 0 480 0 {lab=FFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=M5 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=M6 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l12 lab=RL}
N 1020 -30 1020 0 {lab=OUTN}
N 1020 0 1020 30 {lab=OUTN}
N 980 -60 980 0 {lab=INN}
N 980 0 980 60 {lab=INN}
N 900 0 980 0 {lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -60 0 0 {name=M7 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=M8 W=12.5 L=0.8 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l16 lab=RL}
N 1520 -30 1520 0 {lab=OUTN}
N 1520 0 1520 30 {lab=OUTN}
N 1480 -60 1480 0 {lab=FFP}
N 1480 0 1480 60 {lab=FFP}
N 1400 0 1480 0 {lab=FFP}
N 20 0 100 0 {lab=OUTP}
N 520 0 600 0 {lab=OUTP}
C {devices/lab_pin.sym} 600 0 0 1 {name=l17 lab=OUTP}
N 1020 0 1100 0 {lab=OUTN}
N 1520 0 1600 0 {lab=OUTN}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l18 lab=OUTN}
C {devices/ipin.sym} -100 0 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 900 0 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} 1400 0 0 0 {name=p6 lab=FFP}
C {devices/ipin.sym} 400 0 0 0 {name=p7 lab=FFN}
C {devices/opin.sym} 100 0 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} 1100 0 0 0 {name=p9 lab=OUTN}
C {devices/capa.sym} 700 60 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 700 30 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 700 90 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 1700 60 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l22 lab=VSS}
T {phase wires, estimated} 720 80 0 0 0.15 0.15 {}
