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
C {ipin.sym} -400 240 0 0 {name=p6 lab=preset_high_b}
C {ipin.sym} -400 280 0 0 {name=p7 lab=preset_low_b}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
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
C {lab_pin.sym} 160 100 0 0 {name=l6 lab=gate0}
C {lab_pin.sym} 200 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 100 0 1 {name=l8 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 220 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -20 240 0 0 {name=xi0 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 240 0 0 {name=l71 lab=band0}
C {lab_pin.sym} 20 240 0 1 {name=l72 lab=band_b0}
C {sky130_stdcells/nand2_1.sym} 100 220 0 0 {name=xg0 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 200 0 0 {name=l9 lab=preset_low_b}
C {lab_pin.sym} 40 240 0 0 {name=l10 lab=band_b0}
C {lab_pin.sym} 160 220 0 1 {name=l11 lab=gate0}
C {sky130_fd_pr/pfet_01v8.sym} 180 340 0 0 {name=MPH0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 310 0 1 {name=l12 lab=stack0}
C {lab_pin.sym} 160 340 0 0 {name=l13 lab=preset_high_b}
C {lab_pin.sym} 200 370 0 1 {name=l14 lab=bot0}
C {lab_pin.sym} 200 340 0 1 {name=l15 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 180 440 0 0 {name=MPG0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 410 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 160 440 0 0 {name=l17 lab=gate0}
C {lab_pin.sym} 200 470 0 1 {name=l18 lab=stack0}
C {lab_pin.sym} 200 440 0 1 {name=l19 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CB1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l20 lab=node}
C {lab_pin.sym} 600 30 0 0 {name=l21 lab=bot1}
T {band1, 2 units} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 70 0 1 {name=l22 lab=bot1}
C {lab_pin.sym} 560 100 0 0 {name=l23 lab=gate1}
C {lab_pin.sym} 600 130 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l25 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 620 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 380 240 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 240 0 0 {name=l73 lab=band1}
C {lab_pin.sym} 420 240 0 1 {name=l74 lab=band_b1}
C {sky130_stdcells/nand2_1.sym} 500 220 0 0 {name=xg1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 200 0 0 {name=l26 lab=preset_low_b}
C {lab_pin.sym} 440 240 0 0 {name=l27 lab=band_b1}
C {lab_pin.sym} 560 220 0 1 {name=l28 lab=gate1}
C {sky130_fd_pr/pfet_01v8.sym} 580 340 0 0 {name=MPH1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 310 0 1 {name=l29 lab=stack1}
C {lab_pin.sym} 560 340 0 0 {name=l30 lab=preset_high_b}
C {lab_pin.sym} 600 370 0 1 {name=l31 lab=bot1}
C {lab_pin.sym} 600 340 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 580 440 0 0 {name=MPG1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 410 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 560 440 0 0 {name=l34 lab=gate1}
C {lab_pin.sym} 600 470 0 1 {name=l35 lab=stack1}
C {lab_pin.sym} 600 440 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CB2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=node}
C {lab_pin.sym} 1000 30 0 0 {name=l38 lab=bot2}
T {band2, 4 units} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 70 0 1 {name=l39 lab=bot2}
C {lab_pin.sym} 960 100 0 0 {name=l40 lab=gate2}
C {lab_pin.sym} 1000 130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l42 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 1020 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 240 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 240 0 0 {name=l75 lab=band2}
C {lab_pin.sym} 820 240 0 1 {name=l76 lab=band_b2}
C {sky130_stdcells/nand2_1.sym} 900 220 0 0 {name=xg2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 200 0 0 {name=l43 lab=preset_low_b}
C {lab_pin.sym} 840 240 0 0 {name=l44 lab=band_b2}
C {lab_pin.sym} 960 220 0 1 {name=l45 lab=gate2}
C {sky130_fd_pr/pfet_01v8.sym} 980 340 0 0 {name=MPH2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 310 0 1 {name=l46 lab=stack2}
C {lab_pin.sym} 960 340 0 0 {name=l47 lab=preset_high_b}
C {lab_pin.sym} 1000 370 0 1 {name=l48 lab=bot2}
C {lab_pin.sym} 1000 340 0 1 {name=l49 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MPG2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 410 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 960 440 0 0 {name=l51 lab=gate2}
C {lab_pin.sym} 1000 470 0 1 {name=l52 lab=stack2}
C {lab_pin.sym} 1000 440 0 1 {name=l53 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CB3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l54 lab=node}
C {lab_pin.sym} 1400 30 0 0 {name=l55 lab=bot3}
T {band3, 8 units} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 70 0 1 {name=l56 lab=bot3}
C {lab_pin.sym} 1360 100 0 0 {name=l57 lab=gate3}
C {lab_pin.sym} 1400 130 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1400 100 0 1 {name=l59 lab=VSS}
T {one switch for each unit, about 10 ps R x C} 1420 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1180 240 0 0 {name=xi3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 240 0 0 {name=l77 lab=band3}
C {lab_pin.sym} 1220 240 0 1 {name=l78 lab=band_b3}
C {sky130_stdcells/nand2_1.sym} 1300 220 0 0 {name=xg3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 200 0 0 {name=l60 lab=preset_low_b}
C {lab_pin.sym} 1240 240 0 0 {name=l61 lab=band_b3}
C {lab_pin.sym} 1360 220 0 1 {name=l62 lab=gate3}
C {sky130_fd_pr/pfet_01v8.sym} 1380 340 0 0 {name=MPH3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 310 0 1 {name=l63 lab=stack3}
C {lab_pin.sym} 1360 340 0 0 {name=l64 lab=preset_high_b}
C {lab_pin.sym} 1400 370 0 1 {name=l65 lab=bot3}
C {lab_pin.sym} 1400 340 0 1 {name=l66 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1380 440 0 0 {name=MPG3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 410 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1360 440 0 0 {name=l68 lab=gate3}
C {lab_pin.sym} 1400 470 0 1 {name=l69 lab=stack3}
C {lab_pin.sym} 1400 440 0 1 {name=l70 lab=VDDA}
T {off plates to VSS while preset_low_b is low: the band switch closes. preset_low_b drives the nand input next to its output, so the switch opens before the node first rises.} 200 170 0 0 0.2 0.2 {}
T {off plates to VDDA while preset_high_b is low, one pair for each band, not for each unit.} 200 490 0 0 0.2 0.2 {}
T {Minimum size, since every plate-side drain adds about 0.23 fF to an off plate at slow.} 200 510 0 0 0.2 0.2 {}
T {The device on the band gate keeps an on unit from drawing current through the pair.} 200 530 0 0 0.2 0.2 {}
