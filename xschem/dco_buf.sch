v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {opin.sym} -400 80 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDA}
T {small first stage on VDDA, light ring load} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=b}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {VDD domain from here} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDD}
T {drives divider, outbuf and wire} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VSS}
