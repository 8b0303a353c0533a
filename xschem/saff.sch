v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inn}
C {opin.sym} -440 -280 0 0 {name=p4 lab=s_b}
C {opin.sym} -440 -240 0 0 {name=p5 lab=r_b}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=tm}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {wide tail for a short decision window} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 240 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 210 0 1 {name=l5 lab=xp}
C {lab_pin.sym} -220 240 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 240 0 1 {name=l8 lab=VSS}
T {LVT pair still conducts when both taps sit low} -140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 210 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 240 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 50 0 1 {name=l13 lab=s_b}
C {lab_pin.sym} -220 80 0 0 {name=l14 lab=r_b}
C {lab_pin.sym} -180 110 0 1 {name=l15 lab=xp}
C {lab_pin.sym} -180 80 0 1 {name=l16 lab=VSS}
T {latch pair sized like the input pair} -140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 50 0 1 {name=l17 lab=r_b}
C {lab_pin.sym} 180 80 0 0 {name=l18 lab=s_b}
C {lab_pin.sym} 220 110 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 220 80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=MLP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -110 0 1 {name=l21 lab=s_b}
C {lab_pin.sym} -220 -80 0 0 {name=l22 lab=r_b}
C {lab_pin.sym} -180 -50 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -180 -80 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MLN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -110 0 1 {name=l25 lab=r_b}
C {lab_pin.sym} 180 -80 0 0 {name=l26 lab=s_b}
C {lab_pin.sym} 220 -50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 -80 0 1 {name=l28 lab=VDD}
T {PRECHARGE} 400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l29 lab=s_b}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 -170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l32 lab=VDD}
T {minimum width} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=r_b}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 720 -170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -230 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1120 -170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l44 lab=VDD}
T {DECISION WINDOW} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 370 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 480 400 0 0 {name=l102 lab=win}
C {lab_pin.sym} 520 430 0 1 {name=l103 lab=tm}
C {lab_pin.sym} 520 400 0 1 {name=l104 lab=VSS}
T {cuts the input pair off once the window closes, so later tap edges cannot undo a weak decision} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MKP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l105 lab=xp}
C {lab_pin.sym} 880 400 0 0 {name=l106 lab=late}
C {lab_pin.sym} 920 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l108 lab=VSS}
T {latch tails take over from the pair, as wide as the latch pair} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MKN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 370 0 1 {name=l109 lab=xn}
C {lab_pin.sym} 1080 400 0 0 {name=l110 lab=late}
C {lab_pin.sym} 1120 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l112 lab=VSS}
T {WINDOW DELAY} 400 600 0 0 0.3 0.3 {}
T {three minimum inverters, about 50 ps at tt, longer than the pair's integration} 400 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 720 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 480 750 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 520 780 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 520 750 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l117 lab=d1}
C {lab_pin.sym} 480 900 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 520 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 750 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 720 0 1 {name=l121 lab=d2}
C {lab_pin.sym} 730 750 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 770 780 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 770 750 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 900 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 870 0 1 {name=l125 lab=d2}
C {lab_pin.sym} 730 900 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 770 930 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 770 900 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MI3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 720 0 1 {name=l129 lab=win}
C {lab_pin.sym} 980 750 0 0 {name=l130 lab=d2}
C {lab_pin.sym} 1020 780 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1020 750 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 870 0 1 {name=l133 lab=win}
C {lab_pin.sym} 980 900 0 0 {name=l134 lab=d2}
C {lab_pin.sym} 1020 930 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 750 0 0 {name=MI4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 720 0 1 {name=l137 lab=late}
C {lab_pin.sym} 1230 750 0 0 {name=l138 lab=win}
C {lab_pin.sym} 1270 780 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1270 750 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=MI4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 870 0 1 {name=l141 lab=late}
C {lab_pin.sym} 1230 900 0 0 {name=l142 lab=win}
C {lab_pin.sym} 1270 930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1270 900 0 1 {name=l144 lab=VSS}
