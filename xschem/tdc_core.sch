v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -1200 0 0 {name=p1 lab=div_clk}
C {ipin.sym} -1000 -1160 0 0 {name=p2 lab=cal_en}
C {ipin.sym} -1000 -1120 0 0 {name=p3 lab=tdc_en}
C {ipin.sym} -1000 -1080 0 0 {name=p4 lab=ck_in}
C {opin.sym} -840 -1040 0 0 {name=p5 lab=ring_clk}
C {opin.sym} -840 -1000 0 0 {name=p6 lab=s_b0}
C {opin.sym} -840 -960 0 0 {name=p7 lab=r_b0}
C {opin.sym} -840 -920 0 0 {name=p8 lab=s_b1}
C {opin.sym} -840 -880 0 0 {name=p9 lab=r_b1}
C {opin.sym} -840 -840 0 0 {name=p10 lab=s_b2}
C {opin.sym} -840 -800 0 0 {name=p11 lab=r_b2}
C {opin.sym} -840 -760 0 0 {name=p12 lab=s_b3}
C {opin.sym} -840 -720 0 0 {name=p13 lab=r_b3}
C {opin.sym} -840 -680 0 0 {name=p14 lab=s_b4}
C {opin.sym} -840 -640 0 0 {name=p15 lab=r_b4}
C {opin.sym} -840 -600 0 0 {name=p16 lab=s_b5}
C {opin.sym} -840 -560 0 0 {name=p17 lab=r_b5}
C {opin.sym} -840 -520 0 0 {name=p18 lab=s_b6}
C {opin.sym} -840 -480 0 0 {name=p19 lab=r_b6}
C {opin.sym} -840 -440 0 0 {name=p20 lab=s_b7}
C {opin.sym} -840 -400 0 0 {name=p21 lab=r_b7}
C {iopin.sym} -1000 -360 0 0 {name=p22 lab=VDD}
C {iopin.sym} -1000 -320 0 0 {name=p23 lab=VSS}
T {RING MUX} -100 -1300 0 0 0.3 0.3 {}
C {tdc_mux.sym} 0 -1200 0 0 {name=xmux}
C {lab_pin.sym} -150 -1230 0 0 {name=l1 lab=div_clk}
C {lab_pin.sym} -150 -1210 0 0 {name=l2 lab=t8}
C {lab_pin.sym} -150 -1190 0 0 {name=l3 lab=cal_en}
C {lab_pin.sym} -150 -1170 0 0 {name=l4 lab=tdc_en}
C {lab_pin.sym} 150 -1230 0 1 {name=l5 lab=t0}
C {lab_pin.sym} 150 -1210 0 1 {name=l6 lab=ring_clk}
C {lab_pin.sym} 150 -1190 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 150 -1170 0 1 {name=l8 lab=VSS}
T {DELAY LINE} -100 -1000 0 0 0.3 0.3 {}
C {tdc_line.sym} 0 -850 0 0 {name=xline}
C {lab_pin.sym} -150 -940 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 150 -940 0 1 {name=l10 lab=t1}
C {lab_pin.sym} 150 -920 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 150 -900 0 1 {name=l12 lab=t3}
C {lab_pin.sym} 150 -880 0 1 {name=l13 lab=t4}
C {lab_pin.sym} 150 -860 0 1 {name=l14 lab=t5}
C {lab_pin.sym} 150 -840 0 1 {name=l15 lab=t6}
C {lab_pin.sym} 150 -820 0 1 {name=l16 lab=t7}
C {lab_pin.sym} 150 -800 0 1 {name=l17 lab=t8}
C {lab_pin.sym} 150 -780 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 150 -760 0 1 {name=l19 lab=VSS}
T {SAMPLING CLOCK DRIVERS} 500 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=MEP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -1230 0 1 {name=l20 lab=clk_even}
C {lab_pin.sym} 580 -1200 0 0 {name=l21 lab=ck_in}
C {lab_pin.sym} 620 -1170 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -1200 0 1 {name=l23 lab=VDD}
T {even stages see the low crossing of their taps and are clocked earlier} 660 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1100 0 0 {name=MEN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -1130 0 1 {name=l24 lab=clk_even}
C {lab_pin.sym} 580 -1100 0 0 {name=l25 lab=ck_in}
C {lab_pin.sym} 620 -1070 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 -1100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -950 0 0 {name=MDP W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -980 0 1 {name=l28 lab=clk_odd}
C {lab_pin.sym} 580 -950 0 0 {name=l29 lab=ck_in}
C {lab_pin.sym} 620 -920 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 620 -950 0 1 {name=l31 lab=VDD}
T {weaker driver, odd clock later} 660 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -850 0 0 {name=MDN W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -880 0 1 {name=l32 lab=clk_odd}
C {lab_pin.sym} 580 -850 0 0 {name=l33 lab=ck_in}
C {lab_pin.sym} 620 -820 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 -850 0 1 {name=l35 lab=VSS}
T {SAMPLING STAGES} -100 -600 0 0 0.3 0.3 {}
T {each tap drives one even and one odd stage input, dummies on t0 and t8} -100 -570 0 0 0.2 0.2 {}
C {saff.sym} 0 -400 0 0 {name=xdum0}
C {lab_pin.sym} -150 -430 0 0 {name=l36 lab=clk_odd}
C {lab_pin.sym} -150 -410 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -150 -390 0 0 {name=l38 lab=t0}
C {lab_pin.sym} 150 -430 0 1 {name=l39 lab=dum0_s}
C {lab_pin.sym} 150 -410 0 1 {name=l40 lab=dum0_r}
C {lab_pin.sym} 150 -390 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 150 -370 0 1 {name=l42 lab=VSS}
C {saff.sym} 500 -400 0 0 {name=xsa0}
C {lab_pin.sym} 350 -430 0 0 {name=l43 lab=clk_even}
C {lab_pin.sym} 350 -410 0 0 {name=l44 lab=t1}
C {lab_pin.sym} 350 -390 0 0 {name=l45 lab=t0}
C {lab_pin.sym} 650 -430 0 1 {name=l46 lab=s_b0}
C {lab_pin.sym} 650 -410 0 1 {name=l47 lab=r_b0}
C {lab_pin.sym} 650 -390 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 650 -370 0 1 {name=l49 lab=VSS}
C {saff.sym} 1000 -400 0 0 {name=xsa1}
C {lab_pin.sym} 850 -430 0 0 {name=l50 lab=clk_odd}
C {lab_pin.sym} 850 -410 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 850 -390 0 0 {name=l52 lab=t2}
C {lab_pin.sym} 1150 -430 0 1 {name=l53 lab=s_b1}
C {lab_pin.sym} 1150 -410 0 1 {name=l54 lab=r_b1}
C {lab_pin.sym} 1150 -390 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1150 -370 0 1 {name=l56 lab=VSS}
C {saff.sym} 1500 -400 0 0 {name=xsa2}
C {lab_pin.sym} 1350 -430 0 0 {name=l57 lab=clk_even}
C {lab_pin.sym} 1350 -410 0 0 {name=l58 lab=t3}
C {lab_pin.sym} 1350 -390 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 1650 -430 0 1 {name=l60 lab=s_b2}
C {lab_pin.sym} 1650 -410 0 1 {name=l61 lab=r_b2}
C {lab_pin.sym} 1650 -390 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1650 -370 0 1 {name=l63 lab=VSS}
C {saff.sym} 2000 -400 0 0 {name=xsa3}
C {lab_pin.sym} 1850 -430 0 0 {name=l64 lab=clk_odd}
C {lab_pin.sym} 1850 -410 0 0 {name=l65 lab=t3}
C {lab_pin.sym} 1850 -390 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 2150 -430 0 1 {name=l67 lab=s_b3}
C {lab_pin.sym} 2150 -410 0 1 {name=l68 lab=r_b3}
C {lab_pin.sym} 2150 -390 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2150 -370 0 1 {name=l70 lab=VSS}
C {saff.sym} 0 -200 0 0 {name=xsa4}
C {lab_pin.sym} -150 -230 0 0 {name=l71 lab=clk_even}
C {lab_pin.sym} -150 -210 0 0 {name=l72 lab=t5}
C {lab_pin.sym} -150 -190 0 0 {name=l73 lab=t4}
C {lab_pin.sym} 150 -230 0 1 {name=l74 lab=s_b4}
C {lab_pin.sym} 150 -210 0 1 {name=l75 lab=r_b4}
C {lab_pin.sym} 150 -190 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 150 -170 0 1 {name=l77 lab=VSS}
C {saff.sym} 500 -200 0 0 {name=xsa5}
C {lab_pin.sym} 350 -230 0 0 {name=l78 lab=clk_odd}
C {lab_pin.sym} 350 -210 0 0 {name=l79 lab=t5}
C {lab_pin.sym} 350 -190 0 0 {name=l80 lab=t6}
C {lab_pin.sym} 650 -230 0 1 {name=l81 lab=s_b5}
C {lab_pin.sym} 650 -210 0 1 {name=l82 lab=r_b5}
C {lab_pin.sym} 650 -190 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 650 -170 0 1 {name=l84 lab=VSS}
C {saff.sym} 1000 -200 0 0 {name=xsa6}
C {lab_pin.sym} 850 -230 0 0 {name=l85 lab=clk_even}
C {lab_pin.sym} 850 -210 0 0 {name=l86 lab=t7}
C {lab_pin.sym} 850 -190 0 0 {name=l87 lab=t6}
C {lab_pin.sym} 1150 -230 0 1 {name=l88 lab=s_b6}
C {lab_pin.sym} 1150 -210 0 1 {name=l89 lab=r_b6}
C {lab_pin.sym} 1150 -190 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1150 -170 0 1 {name=l91 lab=VSS}
C {saff.sym} 1500 -200 0 0 {name=xsa7}
C {lab_pin.sym} 1350 -230 0 0 {name=l92 lab=clk_odd}
C {lab_pin.sym} 1350 -210 0 0 {name=l93 lab=t7}
C {lab_pin.sym} 1350 -190 0 0 {name=l94 lab=t8}
C {lab_pin.sym} 1650 -230 0 1 {name=l95 lab=s_b7}
C {lab_pin.sym} 1650 -210 0 1 {name=l96 lab=r_b7}
C {lab_pin.sym} 1650 -190 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1650 -170 0 1 {name=l98 lab=VSS}
C {saff.sym} 2000 -200 0 0 {name=xdum8}
C {lab_pin.sym} 1850 -230 0 0 {name=l99 lab=clk_even}
C {lab_pin.sym} 1850 -210 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1850 -190 0 0 {name=l101 lab=t8}
C {lab_pin.sym} 2150 -230 0 1 {name=l102 lab=dum8_s}
C {lab_pin.sym} 2150 -210 0 1 {name=l103 lab=dum8_r}
C {lab_pin.sym} 2150 -190 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2150 -170 0 1 {name=l105 lab=VSS}
