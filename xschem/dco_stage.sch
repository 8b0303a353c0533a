v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {ipin.sym} -400 80 0 0 {name=p2 lab=run}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vp}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vn}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
T {starved inverter, held high while run is low} -100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPT W=4 L=0.3 nf=1 mult=13 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDA}
T {PMOS tail, 2 x Lmin, mirrors the control diode} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=8.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDDA}
T {switch, wide so the tail sets the edge and the fine span holds at ss} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=run}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDDA}
T {hold pull-up, off while running} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNI W=4.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=sn1}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {LVT switch for headroom at 1.71 V} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNR W=4.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=sn1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=run}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=sn2}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {run gate in series, same width as the switch} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNT W=2 L=0.3 nf=1 mult=13 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=sn2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {LVT tail, 2 x Lmin for flicker} 40 250 0 0 0.2 0.2 {}
