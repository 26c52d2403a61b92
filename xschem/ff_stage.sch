v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feed-forward cascode stage: main and auxiliary cascode inverters on each side,
each outer pair gated from the internal nodes of the inverter that drives it} -200 -460 0 0 0.3 0.3 {}
T {5 um2 a device, 80 um2 a stage as in ring_stage. W/L = 6.25/0.8 keeps ring_stage's W/L
for each side's half of the current through two inverters, so Vring stays near 1 V at 100 uA} -200 -380 0 0 0.22 0.22 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=RL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M1 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M2 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M3 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M4 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=RL}
N 20 -150 20 -120 {lab=OMUP}
N 20 -120 20 -90 {lab=OMUP}
N 20 -30 20 0 {lab=OUTP}
N 20 0 20 30 {lab=OUTP}
N 20 90 20 120 {lab=OMLP}
N 20 120 20 150 {lab=OMLP}
N -20 -60 -20 0 {lab=INP}
N -20 0 -20 60 {lab=INP}
N -100 0 -20 0 {lab=INP}
N -100 -180 -20 -180 {lab=MLP}
N -100 180 -20 180 {lab=MUP}
N 20 -120 140 -120 {lab=OMUP}
N 20 120 140 120 {lab=OMLP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 0 {name=M5 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=M6 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M7 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 180 0 0 {name=M8 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 520 60 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 210 0 1 {name=l12 lab=RL}
N 520 -150 520 -120 {lab=OAUP}
N 520 -120 520 -90 {lab=OAUP}
N 520 -30 520 0 {lab=OUTP}
N 520 0 520 30 {lab=OUTP}
N 520 90 520 120 {lab=OALP}
N 520 120 520 150 {lab=OALP}
N 480 -60 480 0 {lab=FFN}
N 480 0 480 60 {lab=FFN}
N 400 0 480 0 {lab=FFN}
N 400 -180 480 -180 {lab=ALN}
N 400 180 480 180 {lab=AUN}
N 520 -120 640 -120 {lab=OAUP}
N 520 120 640 120 {lab=OALP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -180 0 0 {name=M9 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -60 0 0 {name=M10 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=M11 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 180 0 0 {name=M12 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l18 lab=RL}
N 1020 -150 1020 -120 {lab=OMUN}
N 1020 -120 1020 -90 {lab=OMUN}
N 1020 -30 1020 0 {lab=OUTN}
N 1020 0 1020 30 {lab=OUTN}
N 1020 90 1020 120 {lab=OMLN}
N 1020 120 1020 150 {lab=OMLN}
N 980 -60 980 0 {lab=INN}
N 980 0 980 60 {lab=INN}
N 900 0 980 0 {lab=INN}
N 900 -180 980 -180 {lab=MLN}
N 900 180 980 180 {lab=MUN}
N 1020 -120 1140 -120 {lab=OMUN}
N 1020 120 1140 120 {lab=OMLN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -180 0 0 {name=M13 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -60 0 0 {name=M14 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=M15 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 180 0 0 {name=M16 W=6.25 L=0.8 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l24 lab=RL}
N 1520 -150 1520 -120 {lab=OAUN}
N 1520 -120 1520 -90 {lab=OAUN}
N 1520 -30 1520 0 {lab=OUTN}
N 1520 0 1520 30 {lab=OUTN}
N 1520 90 1520 120 {lab=OALN}
N 1520 120 1520 150 {lab=OALN}
N 1480 -60 1480 0 {lab=FFP}
N 1480 0 1480 60 {lab=FFP}
N 1400 0 1480 0 {lab=FFP}
N 1400 -180 1480 -180 {lab=ALP}
N 1400 180 1480 180 {lab=AUP}
N 1520 -120 1640 -120 {lab=OAUN}
N 1520 120 1640 120 {lab=OALN}
N 20 0 100 0 {lab=OUTP}
N 520 0 600 0 {lab=OUTP}
C {devices/lab_pin.sym} 600 0 0 1 {name=l25 lab=OUTP}
N 1020 0 1100 0 {lab=OUTN}
N 1520 0 1600 0 {lab=OUTN}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l26 lab=OUTN}
C {devices/ipin.sym} -100 0 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 900 0 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -100 180 0 0 {name=p6 lab=MUP}
C {devices/ipin.sym} -100 -180 0 0 {name=p7 lab=MLP}
C {devices/ipin.sym} 900 180 0 0 {name=p8 lab=MUN}
C {devices/ipin.sym} 900 -180 0 0 {name=p9 lab=MLN}
C {devices/ipin.sym} 1400 0 0 0 {name=p10 lab=FFP}
C {devices/ipin.sym} 400 0 0 0 {name=p11 lab=FFN}
C {devices/ipin.sym} 1400 180 0 0 {name=p12 lab=AUP}
C {devices/ipin.sym} 1400 -180 0 0 {name=p13 lab=ALP}
C {devices/ipin.sym} 400 180 0 0 {name=p14 lab=AUN}
C {devices/ipin.sym} 400 -180 0 0 {name=p15 lab=ALN}
C {devices/opin.sym} 100 0 0 0 {name=p16 lab=OUTP}
C {devices/opin.sym} 1100 0 0 0 {name=p17 lab=OUTN}
C {devices/opin.sym} 140 -120 0 0 {name=p18 lab=OMUP}
C {devices/opin.sym} 140 120 0 0 {name=p19 lab=OMLP}
C {devices/opin.sym} 1140 -120 0 0 {name=p20 lab=OMUN}
C {devices/opin.sym} 1140 120 0 0 {name=p21 lab=OMLN}
C {devices/opin.sym} 640 -120 0 0 {name=p22 lab=OAUP}
C {devices/opin.sym} 640 120 0 0 {name=p23 lab=OALP}
C {devices/opin.sym} 1640 -120 0 0 {name=p24 lab=OAUN}
C {devices/opin.sym} 1640 120 0 0 {name=p25 lab=OALN}
T {main, p side} -60 -260 0 0 0.2 0.2 {}
T {auxiliary, p side: PHN two stages back} 440 -260 0 0 0.2 0.2 {}
T {main, n side} 940 -260 0 0 0.2 0.2 {}
T {auxiliary, n side: PHP two stages back} 1440 -260 0 0 0.2 0.2 {}
T {outer devices mostly on, as in ring_stage} -60 250 0 0 0.18 0.18 {}
