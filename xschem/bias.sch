v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter, minimum size} 60 -420 0 0 0.2 0.2 {}
T {half the PMOS width} 60 -320 0 0 0.2 0.2 {}
T {LVT, L=2 for headroom at 1.71 V and output resistance} 460 -420 0 0 0.2 0.2 {}
T {matched to M3} 760 -420 0 0 0.2 0.2 {}
T {output, 1.375:1 copy into the DCO diode} 1060 -420 0 0 0.2 0.2 {}
T {LVT, its gate voltage across R2 sets most of the current} 760 -220 0 0 0.2 0.2 {}
T {K = 4, the constant-gm part} 460 -220 0 0 0.2 0.2 {}
T {about 5 kohm} 480 -80 0 0 0.2 0.2 {}
T {falling current, cancels the ring's own rise with temperature} 780 -80 0 0 0.2 0.2 {}
T {off state: mirror gates to the rails} 460 -620 0 0 0.2 0.2 {}
T {minimum, only leakage to hold} 760 -620 0 0 0.2 0.2 {}
T {weak pull-up, about 1.4 uA, sets the level of kick} 1060 -820 0 0 0.2 0.2 {}
T {senses ngate, holds kick in the loop} 1060 -670 0 0 0.2 0.2 {}
T {holds kick low while off} 1360 -670 0 0 0.2 0.2 {}
T {start-up and loop drive into pgate} 1360 -420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bias_en}
C {opin.sym} -400 -360 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=bias_en_b}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=bias_en_b}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M3 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M4 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -370 0 1 {name=l13 lab=ngate}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M5 W=22 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -370 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1020 -430 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1020 -400 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -230 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 680 -200 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 720 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M7 W=4 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=degen}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -60 0 0 {name=R1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -90 0 1 {name=l29 lab=degen}
C {lab_pin.sym} 420 -30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 -60 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -60 0 0 {name=R2 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -90 0 1 {name=l56 lab=ngate}
C {lab_pin.sym} 720 -30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 700 -60 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -570 0 1 {name=l32 lab=pgate}
C {lab_pin.sym} 380 -600 0 0 {name=l33 lab=bias_en}
C {lab_pin.sym} 420 -630 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 420 -600 0 1 {name=l35 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -630 0 1 {name=l36 lab=ngate}
C {lab_pin.sym} 680 -600 0 0 {name=l37 lab=bias_en_b}
C {lab_pin.sym} 720 -570 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 720 -600 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -770 0 1 {name=l40 lab=kick}
C {lab_pin.sym} 980 -800 0 0 {name=l41 lab=bias_en_b}
C {lab_pin.sym} 1020 -830 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1020 -800 0 1 {name=l43 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -650 0 0 {name=M11 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -680 0 1 {name=l44 lab=kick}
C {lab_pin.sym} 980 -650 0 0 {name=l45 lab=ngate}
C {lab_pin.sym} 1020 -620 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 -650 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -650 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -680 0 1 {name=l48 lab=kick}
C {lab_pin.sym} 1280 -650 0 0 {name=l49 lab=bias_en_b}
C {lab_pin.sym} 1320 -620 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1320 -650 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -430 0 1 {name=l52 lab=pgate}
C {lab_pin.sym} 1280 -400 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 1320 -370 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1320 -400 0 1 {name=l55 lab=VSS}
T {minimum inverter, VDDA copy of the enable for CK} 1660 -820 0 0 0.2 0.2 {}
T {about 240 fF, lifts kick to its running level as bias_en rises} 1560 -470 0 0 0.2 0.2 {}
T {about 150 fF, with CK the dominant pole on kick} 1860 -470 0 0 0.2 0.2 {}
T {zero near the mirror pole, about 40 kohm} 1960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -770 0 1 {name=l59 lab=bias_en_a}
C {lab_pin.sym} 1580 -800 0 0 {name=l60 lab=bias_en_b}
C {lab_pin.sym} 1620 -830 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1620 -800 0 1 {name=l62 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -730 0 1 {name=l63 lab=bias_en_a}
C {lab_pin.sym} 1580 -700 0 0 {name=l64 lab=bias_en_b}
C {lab_pin.sym} 1620 -670 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 -700 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -600 0 0 {name=RZ L=32 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -630 0 1 {name=l67 lab=kick}
C {lab_pin.sym} 1920 -570 0 1 {name=l68 lab=comp}
C {lab_pin.sym} 1900 -600 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -400 0 0 {name=CK model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 0 {name=l70 lab=comp}
C {lab_pin.sym} 1700 -370 0 0 {name=l71 lab=bias_en_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=CG model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 0 {name=l72 lab=comp}
C {lab_pin.sym} 1900 -370 0 0 {name=l73 lab=VSS}
