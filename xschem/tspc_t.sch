v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GATE} 0 -120 0 0 0.2 0.2 {}
T {TOGGLE FLOP} 0 320 0 0 0.2 0.2 {}
T {clock NAND, sized for 4 GHz} 60 -20 0 0 0.2 0.2 {}
T {static enable, minimum} 420 -20 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter NMOS} 780 -20 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter NMOS} 1140 -20 0 0 0.2 0.2 {}
T {clock driver for four gates} 60 200 0 0 0.2 0.2 {}
T {clock driver for four gates} 420 200 0 0 0.2 0.2 {}
T {clocked pull-up} 60 420 0 0 0.2 0.2 {}
T {data pull-up} 420 420 0 0 0.2 0.2 {}
T {data pull-down} 780 420 0 0 0.2 0.2 {}
T {precharge, only needs half a period} 60 640 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 420 640 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 780 640 0 0 0.2 0.2 {}
T {output stage, equal edges} 60 860 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 420 860 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 780 860 0 0 0.2 0.2 {}
T {holds qb high while the clock is gated} 1140 860 0 0 0.2 0.2 {}
T {drives the next stage clock} 60 1080 0 0 0.2 0.2 {}
T {drives the next stage clock} 420 1080 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=en}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=ckb}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=ngate}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=ngate}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=ck}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l25 lab=pa}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=a}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 410 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 340 440 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 380 470 0 1 {name=l31 lab=pa}
C {lab_pin.sym} 380 440 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M9 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 410 0 1 {name=l33 lab=a}
C {lab_pin.sym} 700 440 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 740 470 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 20 690 0 1 {name=l39 lab=b}
C {lab_pin.sym} 20 660 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 630 0 1 {name=l41 lab=b}
C {lab_pin.sym} 340 660 0 0 {name=l42 lab=a}
C {lab_pin.sym} 380 690 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 380 660 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 630 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 700 660 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 740 690 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 850 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 340 880 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 380 910 0 1 {name=l55 lab=nq}
C {lab_pin.sym} 380 880 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 850 0 1 {name=l57 lab=nq}
C {lab_pin.sym} 700 880 0 0 {name=l58 lab=b}
C {lab_pin.sym} 740 910 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 880 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 850 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1060 880 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1100 910 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 1100 880 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=q}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1070 0 1 {name=l69 lab=q}
C {lab_pin.sym} 340 1100 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 380 1130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 380 1100 0 1 {name=l72 lab=VSS}
