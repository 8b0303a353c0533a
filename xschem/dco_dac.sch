v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 80 0 0 {name=p2 lab=dco_en}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dco_start}
C {ipin.sym} -400 160 0 0 {name=p4 lab=fine0}
C {ipin.sym} -400 200 0 0 {name=p5 lab=fine1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=fine2}
C {ipin.sym} -400 280 0 0 {name=p7 lab=fine3}
C {ipin.sym} -400 320 0 0 {name=p8 lab=fine4}
C {ipin.sym} -400 360 0 0 {name=p9 lab=fine5}
C {ipin.sym} -400 400 0 0 {name=p10 lab=fine6}
C {ipin.sym} -400 440 0 0 {name=p11 lab=fine7}
C {ipin.sym} -400 480 0 0 {name=p12 lab=fine8}
C {ipin.sym} -400 520 0 0 {name=p13 lab=fine9}
C {ipin.sym} -400 560 0 0 {name=p14 lab=fine10}
C {opin.sym} -400 600 0 0 {name=p15 lab=run}
C {opin.sym} -400 640 0 0 {name=p16 lab=vp}
C {opin.sym} -400 680 0 0 {name=p17 lab=vn}
C {iopin.sym} -400 720 0 0 {name=p18 lab=VDDA}
C {iopin.sym} -400 760 0 0 {name=p19 lab=VSS}
C {sky130_stdcells/inv_1.sym} -300 -600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -600 0 0 {name=l1 lab=dco_en}
C {lab_pin.sym} -260 -600 0 1 {name=l2 lab=en_b}
C {sky130_stdcells/and2_2.sym} -300 -400 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -360 -420 0 0 {name=l3 lab=dco_en}
C {lab_pin.sym} -360 -380 0 0 {name=l4 lab=dco_start}
C {lab_pin.sym} -240 -400 0 1 {name=l5 lab=run}
T {run = dco_en and dco_start} -340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MEN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -630 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=l7 lab=dco_en}
C {lab_pin.sym} 20 -570 0 1 {name=l8 lab=vb_diode}
C {lab_pin.sym} 20 -600 0 1 {name=l9 lab=VSS}
T {opens the bias path in standby} 40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -630 0 1 {name=l10 lab=vb_diode}
C {lab_pin.sym} 280 -600 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 320 -570 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 320 -600 0 1 {name=l13 lab=VSS}
T {mirror gates off} 340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -570 0 1 {name=l14 lab=vp}
C {lab_pin.sym} 580 -600 0 0 {name=l15 lab=dco_en}
C {lab_pin.sym} 620 -630 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 620 -600 0 1 {name=l17 lab=VDDA}
T {PMOS tails off} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -630 0 1 {name=l18 lab=vn}
C {lab_pin.sym} 880 -600 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 920 -570 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 920 -600 0 1 {name=l21 lab=VSS}
T {NMOS tails off} 940 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MD W=3.65 L=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l22 lab=vb_diode}
C {lab_pin.sym} -20 -300 0 0 {name=l23 lab=vb_diode}
C {lab_pin.sym} 20 -270 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l25 lab=VSS}
T {ibias diode, long for matching, a quarter of MBASE so the DAC branch runs at 4 x ibias} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MBASE W=3.7 L=1 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 1 {name=l26 lab=vp}
C {lab_pin.sym} 280 -300 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 320 -270 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l29 lab=VSS}
T {base current, sets fine code 0} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPD W=4 L=0.3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -270 0 1 {name=l30 lab=vp}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=vp}
C {lab_pin.sym} 620 -330 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 620 -300 0 1 {name=l33 lab=VDDA}
T {PMOS control diode, stage tails are 3.25 x, wide for less noise per unit of tail current} 640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPM W=4 L=0.3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -270 0 1 {name=l34 lab=vn}
C {lab_pin.sym} 880 -300 0 0 {name=l35 lab=vp}
C {lab_pin.sym} 920 -330 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 920 -300 0 1 {name=l37 lab=VDDA}
T {copies the sum into the NMOS diode} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MND W=2 L=0.3 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 1 {name=l38 lab=vn}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 1220 -270 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l41 lab=VSS}
T {NMOS control diode, stage tails are 3.25 x} 1240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSW0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l42 lab=vp}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=fine0}
C {lab_pin.sym} 20 230 0 1 {name=l44 lab=d0}
C {lab_pin.sym} 20 200 0 1 {name=l45 lab=VSS}
T {fine0 switch, minimum device for each unit} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MU0_0 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l46 lab=d0}
C {lab_pin.sym} -20 300 0 0 {name=l47 lab=vb}
C {lab_pin.sym} 20 330 0 1 {name=l48 lab=t0_1}
C {lab_pin.sym} 20 300 0 1 {name=l49 lab=VSS}
T {8 units in series for 1/8 weight} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MU0_1 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=t0_1}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=vb}
C {lab_pin.sym} 20 430 0 1 {name=l52 lab=t0_2}
C {lab_pin.sym} 20 400 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MU0_2 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l54 lab=t0_2}
C {lab_pin.sym} -20 500 0 0 {name=l55 lab=vb}
C {lab_pin.sym} 20 530 0 1 {name=l56 lab=t0_3}
C {lab_pin.sym} 20 500 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MU0_3 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l58 lab=t0_3}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=t0_4}
C {lab_pin.sym} 20 600 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MU0_4 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l62 lab=t0_4}
C {lab_pin.sym} -20 700 0 0 {name=l63 lab=vb}
C {lab_pin.sym} 20 730 0 1 {name=l64 lab=t0_5}
C {lab_pin.sym} 20 700 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MU0_5 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l66 lab=t0_5}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=vb}
C {lab_pin.sym} 20 830 0 1 {name=l68 lab=t0_6}
C {lab_pin.sym} 20 800 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MU0_6 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l70 lab=t0_6}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=vb}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=t0_7}
C {lab_pin.sym} 20 900 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MU0_7 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l74 lab=t0_7}
C {lab_pin.sym} -20 1000 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 20 1030 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MSW1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l78 lab=vp}
C {lab_pin.sym} 280 200 0 0 {name=l79 lab=fine1}
C {lab_pin.sym} 320 230 0 1 {name=l80 lab=d1}
C {lab_pin.sym} 320 200 0 1 {name=l81 lab=VSS}
T {fine1 switch, minimum device for each unit} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MU1_0 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 1 {name=l82 lab=d1}
C {lab_pin.sym} 280 300 0 0 {name=l83 lab=vb}
C {lab_pin.sym} 320 330 0 1 {name=l84 lab=t1_1}
C {lab_pin.sym} 320 300 0 1 {name=l85 lab=VSS}
T {4 units in series for 1/4 weight} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MU1_1 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l86 lab=t1_1}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=vb}
C {lab_pin.sym} 320 430 0 1 {name=l88 lab=t1_2}
C {lab_pin.sym} 320 400 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MU1_2 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l90 lab=t1_2}
C {lab_pin.sym} 280 500 0 0 {name=l91 lab=vb}
C {lab_pin.sym} 320 530 0 1 {name=l92 lab=t1_3}
C {lab_pin.sym} 320 500 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MU1_3 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l94 lab=t1_3}
C {lab_pin.sym} 280 600 0 0 {name=l95 lab=vb}
C {lab_pin.sym} 320 630 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSW2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l98 lab=vp}
C {lab_pin.sym} 580 200 0 0 {name=l99 lab=fine2}
C {lab_pin.sym} 620 230 0 1 {name=l100 lab=d2}
C {lab_pin.sym} 620 200 0 1 {name=l101 lab=VSS}
T {fine2 switch, minimum device for each unit} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MU2_0 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l102 lab=d2}
C {lab_pin.sym} 580 300 0 0 {name=l103 lab=vb}
C {lab_pin.sym} 620 330 0 1 {name=l104 lab=t2_1}
C {lab_pin.sym} 620 300 0 1 {name=l105 lab=VSS}
T {2 units in series for 1/2 weight} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MU2_1 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l106 lab=t2_1}
C {lab_pin.sym} 580 400 0 0 {name=l107 lab=vb}
C {lab_pin.sym} 620 430 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSW3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l110 lab=vp}
C {lab_pin.sym} 880 200 0 0 {name=l111 lab=fine3}
C {lab_pin.sym} 920 230 0 1 {name=l112 lab=d3}
C {lab_pin.sym} 920 200 0 1 {name=l113 lab=VSS}
T {fine3 switch, minimum device for each unit} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MU3 W=0.42 L=4.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 1 {name=l114 lab=d3}
C {lab_pin.sym} 880 300 0 0 {name=l115 lab=vb}
C {lab_pin.sym} 920 330 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l117 lab=VSS}
T {acquisition unit, long so that binary weights match} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSW4 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l118 lab=vp}
C {lab_pin.sym} 1180 200 0 0 {name=l119 lab=fine4}
C {lab_pin.sym} 1220 230 0 1 {name=l120 lab=d4}
C {lab_pin.sym} 1220 200 0 1 {name=l121 lab=VSS}
T {fine4 switch, minimum device for each unit} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MU4 W=0.42 L=4.6 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l122 lab=d4}
C {lab_pin.sym} 1180 300 0 0 {name=l123 lab=vb}
C {lab_pin.sym} 1220 330 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l125 lab=VSS}
T {2 parallel units} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MSW5 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l126 lab=vp}
C {lab_pin.sym} 1480 200 0 0 {name=l127 lab=fine5}
C {lab_pin.sym} 1520 230 0 1 {name=l128 lab=d5}
C {lab_pin.sym} 1520 200 0 1 {name=l129 lab=VSS}
T {fine5 switch, minimum device for each unit} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MU5 W=0.42 L=4.6 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 1 {name=l130 lab=d5}
C {lab_pin.sym} 1480 300 0 0 {name=l131 lab=vb}
C {lab_pin.sym} 1520 330 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l133 lab=VSS}
T {4 parallel units} 1540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSW6 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 1 {name=l134 lab=vp}
C {lab_pin.sym} 1780 200 0 0 {name=l135 lab=fine6}
C {lab_pin.sym} 1820 230 0 1 {name=l136 lab=d6}
C {lab_pin.sym} 1820 200 0 1 {name=l137 lab=VSS}
T {fine6 switch, minimum device for each unit} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MU6 W=0.42 L=4.6 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 1 {name=l138 lab=d6}
C {lab_pin.sym} 1780 300 0 0 {name=l139 lab=vb}
C {lab_pin.sym} 1820 330 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l141 lab=VSS}
T {8 parallel units} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MSW7 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 1 {name=l142 lab=vp}
C {lab_pin.sym} 2080 200 0 0 {name=l143 lab=fine7}
C {lab_pin.sym} 2120 230 0 1 {name=l144 lab=d7}
C {lab_pin.sym} 2120 200 0 1 {name=l145 lab=VSS}
T {fine7 switch, minimum device for each unit} 2140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=MU7 W=0.42 L=4.6 nf=1 mult=16 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 0 1 {name=l146 lab=d7}
C {lab_pin.sym} 2080 300 0 0 {name=l147 lab=vb}
C {lab_pin.sym} 2120 330 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l149 lab=VSS}
T {16 parallel units} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MSW8 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 1 {name=l150 lab=vp}
C {lab_pin.sym} 2380 200 0 0 {name=l151 lab=fine8}
C {lab_pin.sym} 2420 230 0 1 {name=l152 lab=d8}
C {lab_pin.sym} 2420 200 0 1 {name=l153 lab=VSS}
T {fine8 switch, minimum device for each unit} 2440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MU8 W=0.42 L=4.6 nf=1 mult=32 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 270 0 1 {name=l154 lab=d8}
C {lab_pin.sym} 2380 300 0 0 {name=l155 lab=vb}
C {lab_pin.sym} 2420 330 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l157 lab=VSS}
T {32 parallel units} 2440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MSW9 W=0.42 L=0.15 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 170 0 1 {name=l158 lab=vp}
C {lab_pin.sym} 2680 200 0 0 {name=l159 lab=fine9}
C {lab_pin.sym} 2720 230 0 1 {name=l160 lab=d9}
C {lab_pin.sym} 2720 200 0 1 {name=l161 lab=VSS}
T {fine9 switch, minimum device for each unit} 2740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 300 0 0 {name=MU9 W=0.42 L=4.6 nf=1 mult=64 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 270 0 1 {name=l162 lab=d9}
C {lab_pin.sym} 2680 300 0 0 {name=l163 lab=vb}
C {lab_pin.sym} 2720 330 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l165 lab=VSS}
T {64 parallel units} 2740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MSW10 W=0.42 L=0.15 nf=1 mult=128 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 170 0 1 {name=l166 lab=vp}
C {lab_pin.sym} 2980 200 0 0 {name=l167 lab=fine10}
C {lab_pin.sym} 3020 230 0 1 {name=l168 lab=d10}
C {lab_pin.sym} 3020 200 0 1 {name=l169 lab=VSS}
T {fine10 switch, minimum device for each unit} 3040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=MU10 W=0.42 L=4.6 nf=1 mult=128 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 270 0 1 {name=l170 lab=d10}
C {lab_pin.sym} 2980 300 0 0 {name=l171 lab=vb}
C {lab_pin.sym} 3020 330 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l173 lab=VSS}
T {128 parallel units} 3040 250 0 0 0.2 0.2 {}
T {DUMP SWITCHES} -2100 100 0 0 0.4 0.4 {}
T {an off unit sinks from VDDA, so its stack stays biased and settles at once when steered back to vp} -2100 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -2000 200 0 0 {name=xinvd0 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 200 0 0 {name=ldi0 lab=fine0}
C {lab_pin.sym} -1960 200 0 1 {name=ldo0 lab=fine0_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 200 0 0 {name=MDUMP0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 170 0 1 {name=ldd0 lab=VDDA}
C {lab_pin.sym} -1620 200 0 0 {name=ldg0 lab=fine0_b}
C {lab_pin.sym} -1580 230 0 1 {name=lds0 lab=d0}
C {lab_pin.sym} -1580 200 0 1 {name=ldb0 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 400 0 0 {name=xinvd1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 400 0 0 {name=ldi1 lab=fine1}
C {lab_pin.sym} -1960 400 0 1 {name=ldo1 lab=fine1_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 400 0 0 {name=MDUMP1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 370 0 1 {name=ldd1 lab=VDDA}
C {lab_pin.sym} -1620 400 0 0 {name=ldg1 lab=fine1_b}
C {lab_pin.sym} -1580 430 0 1 {name=lds1 lab=d1}
C {lab_pin.sym} -1580 400 0 1 {name=ldb1 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 600 0 0 {name=xinvd2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 600 0 0 {name=ldi2 lab=fine2}
C {lab_pin.sym} -1960 600 0 1 {name=ldo2 lab=fine2_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 600 0 0 {name=MDUMP2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 570 0 1 {name=ldd2 lab=VDDA}
C {lab_pin.sym} -1620 600 0 0 {name=ldg2 lab=fine2_b}
C {lab_pin.sym} -1580 630 0 1 {name=lds2 lab=d2}
C {lab_pin.sym} -1580 600 0 1 {name=ldb2 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 800 0 0 {name=xinvd3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 800 0 0 {name=ldi3 lab=fine3}
C {lab_pin.sym} -1960 800 0 1 {name=ldo3 lab=fine3_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 800 0 0 {name=MDUMP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 770 0 1 {name=ldd3 lab=VDDA}
C {lab_pin.sym} -1620 800 0 0 {name=ldg3 lab=fine3_b}
C {lab_pin.sym} -1580 830 0 1 {name=lds3 lab=d3}
C {lab_pin.sym} -1580 800 0 1 {name=ldb3 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 1000 0 0 {name=xinvd4 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 1000 0 0 {name=ldi4 lab=fine4}
C {lab_pin.sym} -1960 1000 0 1 {name=ldo4 lab=fine4_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1000 0 0 {name=MDUMP4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 970 0 1 {name=ldd4 lab=VDDA}
C {lab_pin.sym} -1620 1000 0 0 {name=ldg4 lab=fine4_b}
C {lab_pin.sym} -1580 1030 0 1 {name=lds4 lab=d4}
C {lab_pin.sym} -1580 1000 0 1 {name=ldb4 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 1200 0 0 {name=xinvd5 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 1200 0 0 {name=ldi5 lab=fine5}
C {lab_pin.sym} -1960 1200 0 1 {name=ldo5 lab=fine5_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1200 0 0 {name=MDUMP5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 1170 0 1 {name=ldd5 lab=VDDA}
C {lab_pin.sym} -1620 1200 0 0 {name=ldg5 lab=fine5_b}
C {lab_pin.sym} -1580 1230 0 1 {name=lds5 lab=d5}
C {lab_pin.sym} -1580 1200 0 1 {name=ldb5 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 1400 0 0 {name=xinvd6 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 1400 0 0 {name=ldi6 lab=fine6}
C {lab_pin.sym} -1960 1400 0 1 {name=ldo6 lab=fine6_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1400 0 0 {name=MDUMP6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 1370 0 1 {name=ldd6 lab=VDDA}
C {lab_pin.sym} -1620 1400 0 0 {name=ldg6 lab=fine6_b}
C {lab_pin.sym} -1580 1430 0 1 {name=lds6 lab=d6}
C {lab_pin.sym} -1580 1400 0 1 {name=ldb6 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 1600 0 0 {name=xinvd7 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 1600 0 0 {name=ldi7 lab=fine7}
C {lab_pin.sym} -1960 1600 0 1 {name=ldo7 lab=fine7_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1600 0 0 {name=MDUMP7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 1570 0 1 {name=ldd7 lab=VDDA}
C {lab_pin.sym} -1620 1600 0 0 {name=ldg7 lab=fine7_b}
C {lab_pin.sym} -1580 1630 0 1 {name=lds7 lab=d7}
C {lab_pin.sym} -1580 1600 0 1 {name=ldb7 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 1800 0 0 {name=xinvd8 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 1800 0 0 {name=ldi8 lab=fine8}
C {lab_pin.sym} -1960 1800 0 1 {name=ldo8 lab=fine8_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1800 0 0 {name=MDUMP8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 1770 0 1 {name=ldd8 lab=VDDA}
C {lab_pin.sym} -1620 1800 0 0 {name=ldg8 lab=fine8_b}
C {lab_pin.sym} -1580 1830 0 1 {name=lds8 lab=d8}
C {lab_pin.sym} -1580 1800 0 1 {name=ldb8 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 2000 0 0 {name=xinvd9 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 2000 0 0 {name=ldi9 lab=fine9}
C {lab_pin.sym} -1960 2000 0 1 {name=ldo9 lab=fine9_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 2000 0 0 {name=MDUMP9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 1970 0 1 {name=ldd9 lab=VDDA}
C {lab_pin.sym} -1620 2000 0 0 {name=ldg9 lab=fine9_b}
C {lab_pin.sym} -1580 2030 0 1 {name=lds9 lab=d9}
C {lab_pin.sym} -1580 2000 0 1 {name=ldb9 lab=VSS}
C {sky130_stdcells/inv_1.sym} -2000 2200 0 0 {name=xinvd10 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -2040 2200 0 0 {name=ldi10 lab=fine10}
C {lab_pin.sym} -1960 2200 0 1 {name=ldo10 lab=fine10_b}
C {sky130_fd_pr/nfet_01v8.sym} -1600 2200 0 0 {name=MDUMP10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1580 2170 0 1 {name=ldd10 lab=VDDA}
C {lab_pin.sym} -1620 2200 0 0 {name=ldg10 lab=fine10_b}
C {lab_pin.sym} -1580 2230 0 1 {name=lds10 lab=d10}
C {lab_pin.sym} -1580 2200 0 1 {name=ldb10 lab=VSS}
T {MIRROR GATE FILTER} 0 -1100 0 0 0.4 0.4 {}
T {The resistor body (its well) is tied to vb. Its own capacitance then moves with vb, so it takes no charge from vb after the fast charge opens.} 0 -1020 0 0 0.2 0.2 {}
T {res_xhigh_po, 10 x 350 um in series for 20 Mohm, with the unit gates and the MIM: corner near 1.3 kHz} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -950 0 0 {name=RF0 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -980 0 0 {name=lr0_p lab=vb_diode}
C {lab_pin.sym} 0 -920 0 0 {name=lr0_m lab=vb_r1}
C {lab_pin.sym} -20 -950 0 0 {name=lr0_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 150 -950 0 0 {name=RF1 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 -980 0 0 {name=lr1_p lab=vb_r1}
C {lab_pin.sym} 150 -920 0 0 {name=lr1_m lab=vb_r2}
C {lab_pin.sym} 130 -950 0 0 {name=lr1_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -950 0 0 {name=RF2 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -980 0 0 {name=lr2_p lab=vb_r2}
C {lab_pin.sym} 300 -920 0 0 {name=lr2_m lab=vb_r3}
C {lab_pin.sym} 280 -950 0 0 {name=lr2_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 450 -950 0 0 {name=RF3 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 -980 0 0 {name=lr3_p lab=vb_r3}
C {lab_pin.sym} 450 -920 0 0 {name=lr3_m lab=vb_r4}
C {lab_pin.sym} 430 -950 0 0 {name=lr3_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -950 0 0 {name=RF4 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -980 0 0 {name=lr4_p lab=vb_r4}
C {lab_pin.sym} 600 -920 0 0 {name=lr4_m lab=vb_r5}
C {lab_pin.sym} 580 -950 0 0 {name=lr4_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 750 -950 0 0 {name=RF5 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -980 0 0 {name=lr5_p lab=vb_r5}
C {lab_pin.sym} 750 -920 0 0 {name=lr5_m lab=vb_r6}
C {lab_pin.sym} 730 -950 0 0 {name=lr5_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -950 0 0 {name=RF6 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -980 0 0 {name=lr6_p lab=vb_r6}
C {lab_pin.sym} 900 -920 0 0 {name=lr6_m lab=vb_r7}
C {lab_pin.sym} 880 -950 0 0 {name=lr6_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1050 -950 0 0 {name=RF7 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -980 0 0 {name=lr7_p lab=vb_r7}
C {lab_pin.sym} 1050 -920 0 0 {name=lr7_m lab=vb_r8}
C {lab_pin.sym} 1030 -950 0 0 {name=lr7_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -950 0 0 {name=RF8 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -980 0 0 {name=lr8_p lab=vb_r8}
C {lab_pin.sym} 1200 -920 0 0 {name=lr8_m lab=vb_r9}
C {lab_pin.sym} 1180 -950 0 0 {name=lr8_b lab=vb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1350 -950 0 0 {name=RF9 L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -980 0 0 {name=lr9_p lab=vb_r9}
C {lab_pin.sym} 1350 -920 0 0 {name=lr9_m lab=vb}
C {lab_pin.sym} 1330 -950 0 0 {name=lr9_b lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -950 0 0 {name=CF W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 -980 0 0 {name=lc_top lab=vb}
C {lab_pin.sym} 1600 -920 0 0 {name=lc_bot lab=VSS}
T {MIM over the resistor, 1.8 pF, small enough for ibias to charge vb within BIAS_WAIT} 1620 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -950 0 0 {name=MFAST W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -980 0 1 {name=lf_MFAST_d lab=vb_diode}
C {lab_pin.sym} 1880 -950 0 0 {name=lf_MFAST_g lab=start_b}
C {lab_pin.sym} 1920 -920 0 1 {name=lf_MFAST_s lab=vb}
C {lab_pin.sym} 1920 -950 0 1 {name=lf_MFAST_b lab=VSS}
T {fast charge, closed while the DCO is stopped, twice minimum width for a half-width dummy} 1940 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -950 0 0 {name=MDUMMY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -980 0 1 {name=lf_MDUMMY_d lab=vb}
C {lab_pin.sym} 2180 -950 0 0 {name=lf_MDUMMY_g lab=start_bb}
C {lab_pin.sym} 2220 -920 0 1 {name=lf_MDUMMY_s lab=vb}
C {lab_pin.sym} 2220 -950 0 1 {name=lf_MDUMMY_b lab=VSS}
T {half width, takes back the switch charge} 2240 -1000 0 0 0.2 0.2 {}
T {turns on after MFAST is off, so its channel charge cancels that of MFAST on vb} 2240 -1030 0 0 0.2 0.2 {}
T {switch drive on VDDA, start_bb lags start_b by one gate}  2480 -1000 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 -950 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 -950 0 0 {name=li3_a lab=dco_start}
C {lab_pin.sym} 2540 -950 0 1 {name=li3_y lab=start_b}
C {sky130_stdcells/inv_1.sym} 2700 -950 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2660 -950 0 0 {name=li4_a lab=start_b}
C {lab_pin.sym} 2740 -950 0 1 {name=li4_y lab=start_bb}
