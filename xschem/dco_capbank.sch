v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=node}
C {ipin.sym} -400 80 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=band3}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CF model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=VSS}
T {fixed load, large enough that every band drifts alike} -160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=node}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bot0}
T {band0, 1 unit} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MS0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 70 0 1 {name=l5 lab=bot0}
C {lab_pin.sym} 160 100 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 200 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 100 0 1 {name=l8 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CB1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=node}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=bot1}
T {band1, 2 units} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 70 0 1 {name=l11 lab=bot1}
C {lab_pin.sym} 360 100 0 0 {name=l12 lab=band1}
C {lab_pin.sym} 400 130 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 400 100 0 1 {name=l14 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CB2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=node}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=bot2}
T {band2, 4 units} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 70 0 1 {name=l17 lab=bot2}
C {lab_pin.sym} 560 100 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 600 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l20 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=node}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=bot3}
T {band3, 8 units} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 70 0 1 {name=l23 lab=bot3}
C {lab_pin.sym} 760 100 0 0 {name=l24 lab=band3}
C {lab_pin.sym} 800 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 800 100 0 1 {name=l26 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 820 50 0 0 0.2 0.2 {}
