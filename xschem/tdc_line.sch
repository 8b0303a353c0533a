v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=t0}
C {opin.sym} -440 -360 0 0 {name=p2 lab=t1}
C {opin.sym} -440 -320 0 0 {name=p3 lab=t2}
C {opin.sym} -440 -280 0 0 {name=p4 lab=t3}
C {opin.sym} -440 -240 0 0 {name=p5 lab=t4}
C {opin.sym} -440 -200 0 0 {name=p6 lab=t5}
C {opin.sym} -440 -160 0 0 {name=p7 lab=t6}
C {opin.sym} -440 -120 0 0 {name=p8 lab=t7}
C {opin.sym} -440 -80 0 0 {name=p9 lab=t8}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 0 0 0 {name=p11 lab=VSS}
T {LVT pull-down and 2:1 pull-up, wide enough that the drawn tap wire (about 8 fF) adds little to the step} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=t1}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=t0}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M1N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=t1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=t0}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=M2P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -110 0 1 {name=l9 lab=t2}
C {lab_pin.sym} 220 -80 0 0 {name=l10 lab=t1}
C {lab_pin.sym} 260 -50 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -80 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 80 0 0 {name=M2N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 50 0 1 {name=l13 lab=t2}
C {lab_pin.sym} 220 80 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 260 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=M3P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -110 0 1 {name=l17 lab=t3}
C {lab_pin.sym} 460 -80 0 0 {name=l18 lab=t2}
C {lab_pin.sym} 500 -50 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 500 -80 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 80 0 0 {name=M3N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 50 0 1 {name=l21 lab=t3}
C {lab_pin.sym} 460 80 0 0 {name=l22 lab=t2}
C {lab_pin.sym} 500 110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=M4P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -110 0 1 {name=l25 lab=t4}
C {lab_pin.sym} 700 -80 0 0 {name=l26 lab=t3}
C {lab_pin.sym} 740 -50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 740 -80 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 80 0 0 {name=M4N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 50 0 1 {name=l29 lab=t4}
C {lab_pin.sym} 700 80 0 0 {name=l30 lab=t3}
C {lab_pin.sym} 740 110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 740 80 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=M5P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -110 0 1 {name=l33 lab=t5}
C {lab_pin.sym} 940 -80 0 0 {name=l34 lab=t4}
C {lab_pin.sym} 980 -50 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 -80 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 80 0 0 {name=M5N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 50 0 1 {name=l37 lab=t5}
C {lab_pin.sym} 940 80 0 0 {name=l38 lab=t4}
C {lab_pin.sym} 980 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=M6P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -110 0 1 {name=l41 lab=t6}
C {lab_pin.sym} 1180 -80 0 0 {name=l42 lab=t5}
C {lab_pin.sym} 1220 -50 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 80 0 0 {name=M6N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 50 0 1 {name=l45 lab=t6}
C {lab_pin.sym} 1180 80 0 0 {name=l46 lab=t5}
C {lab_pin.sym} 1220 110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -80 0 0 {name=M7P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -110 0 1 {name=l49 lab=t7}
C {lab_pin.sym} 1420 -80 0 0 {name=l50 lab=t6}
C {lab_pin.sym} 1460 -50 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1460 -80 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 80 0 0 {name=M7N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 50 0 1 {name=l53 lab=t7}
C {lab_pin.sym} 1420 80 0 0 {name=l54 lab=t6}
C {lab_pin.sym} 1460 110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1460 80 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -80 0 0 {name=M8P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -110 0 1 {name=l57 lab=t8}
C {lab_pin.sym} 1660 -80 0 0 {name=l58 lab=t7}
C {lab_pin.sym} 1700 -50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1700 -80 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 80 0 0 {name=M8N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 50 0 1 {name=l61 lab=t8}
C {lab_pin.sym} 1660 80 0 0 {name=l62 lab=t7}
C {lab_pin.sym} 1700 110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 80 0 1 {name=l64 lab=VSS}
