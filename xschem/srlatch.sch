v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=s_b}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=r_b}
C {opin.sym} -440 -320 0 0 {name=p3 lab=q}
C {opin.sym} -440 -280 0 0 {name=p4 lab=q_b}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MQP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=q}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=s_b}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
T {small NAND, it only holds the code and drives one logic input} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MQP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=q}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=q_b}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=q}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=s_b}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=qm}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MQN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=qm}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=q_b}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -150 0 1 {name=l17 lab=q_b}
C {lab_pin.sym} 580 -120 0 0 {name=l18 lab=r_b}
C {lab_pin.sym} 620 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -150 0 1 {name=l21 lab=q_b}
C {lab_pin.sym} 780 -120 0 0 {name=l22 lab=q}
C {lab_pin.sym} 820 -90 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -120 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 50 0 1 {name=l25 lab=q_b}
C {lab_pin.sym} 580 80 0 0 {name=l26 lab=r_b}
C {lab_pin.sym} 620 110 0 1 {name=l27 lab=bm}
C {lab_pin.sym} 620 80 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MBN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 210 0 1 {name=l29 lab=bm}
C {lab_pin.sym} 580 240 0 0 {name=l30 lab=q}
C {lab_pin.sym} 620 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 240 0 1 {name=l32 lab=VSS}
