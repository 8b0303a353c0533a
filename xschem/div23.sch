v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUTS AND CLOCK GATE} 0 -120 0 0 0.2 0.2 {}
T {SWALLOW FLOP (fo)} 0 540 0 0 0.2 0.2 {}
T {MODULUS FLOP (mod_out)} 0 1420 0 0 0.2 0.2 {}
T {static reset, minimum} 60 -20 0 0 0.2 0.2 {}
T {static reset, minimum} 420 -20 0 0 0.2 0.2 {}
T {static program bit, minimum} 780 -20 0 0 0.2 0.2 {}
T {static program bit, minimum} 1140 -20 0 0 0.2 0.2 {}
T {clock NAND, sized for the fast edge} 60 200 0 0 0.2 0.2 {}
T {static input, minimum} 420 200 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter NMOS} 780 200 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter NMOS} 1140 200 0 0 0.2 0.2 {}
T {clock driver for eight gates} 60 420 0 0 0.2 0.2 {}
T {clock driver for eight gates} 420 420 0 0 0.2 0.2 {}
T {stage 1 pull-down, two high} 60 640 0 0 0.2 0.2 {}
T {stage 1 pull-down, two high} 420 640 0 0 0.2 0.2 {}
T {stage 1 pull-down, two high} 780 640 0 0 0.2 0.2 {}
T {clocked pull-up, three high at most} 1140 640 0 0 0.2 0.2 {}
T {toggle path, two high} 60 860 0 0 0.2 0.2 {}
T {swallow path, three high} 420 860 0 0 0.2 0.2 {}
T {swallow path, three high} 780 860 0 0 0.2 0.2 {}
T {precharge, only needs half a period} 60 1080 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 420 1080 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 780 1080 0 0 0.2 0.2 {}
T {output stage, equal edges} 60 1300 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 420 1300 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 780 1300 0 0 0.2 0.2 {}
T {reset to fo_init, clock is held low} 1140 1300 0 0 0.2 0.2 {}
T {static fo_init, minimum} 1500 1300 0 0 0.2 0.2 {}
T {reset to fo_init, minimum} 1860 1300 0 0 0.2 0.2 {}
T {static fo_init, minimum} 2220 1300 0 0 0.2 0.2 {}
T {drives the next cell clock} 60 1520 0 0 0.2 0.2 {}
T {drives the next cell clock} 420 1520 0 0 0.2 0.2 {}
T {stage 1 pull-down, two high} 60 1740 0 0 0.2 0.2 {}
T {stage 1 pull-down, two high} 420 1740 0 0 0.2 0.2 {}
T {clocked pull-up} 780 1740 0 0 0.2 0.2 {}
T {NAND pull-up} 1140 1740 0 0 0.2 0.2 {}
T {NAND pull-up} 1500 1740 0 0 0.2 0.2 {}
T {precharge, only needs half a period} 60 1960 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 420 1960 0 0 0.2 0.2 {}
T {fast discharge to keep the stage 3 dip small} 780 1960 0 0 0.2 0.2 {}
T {output stage, equal edges} 60 2180 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 420 2180 0 0 0.2 0.2 {}
T {weaker than stage 2 to limit the dip} 780 2180 0 0 0.2 0.2 {}
T {reset keeper, clock is held low} 1140 2180 0 0 0.2 0.2 {}
T {light load, previous cell only} 60 2400 0 0 0.2 0.2 {}
T {light load, previous cell only} 420 2400 0 0 0.2 0.2 {}
C {ipin.sym} -600 -240 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -200 0 0 {name=p2 lab=rst}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=fo_init}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=mod_in}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=p}
C {opin.sym} -400 -40 0 0 {name=p5 lab=fo}
C {opin.sym} -400 0 0 0 {name=p6 lab=mod_out}
C {iopin.sym} -600 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rstb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=rstb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=p}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=ckb}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 190 0 1 {name=l25 lab=ckb}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 190 0 1 {name=l29 lab=ngate}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M9 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=ck}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=ck}
C {lab_pin.sym} 340 440 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=a1}
C {lab_pin.sym} -20 660 0 0 {name=l42 lab=q1b}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=na1}
C {lab_pin.sym} 20 660 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 630 0 1 {name=l45 lab=na1}
C {lab_pin.sym} 340 660 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 380 690 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 630 0 1 {name=l49 lab=na1}
C {lab_pin.sym} 700 660 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 740 690 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 630 0 1 {name=l53 lab=pa1}
C {lab_pin.sym} 1060 660 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1100 690 0 1 {name=l55 lab=a1}
C {lab_pin.sym} 1100 660 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l58 lab=q1b}
C {lab_pin.sym} 20 910 0 1 {name=l59 lab=pa1}
C {lab_pin.sym} 20 880 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M16 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 850 0 1 {name=l61 lab=pa2}
C {lab_pin.sym} 340 880 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 380 910 0 1 {name=l63 lab=pa1}
C {lab_pin.sym} 380 880 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 850 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 700 880 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 740 910 0 1 {name=l67 lab=pa2}
C {lab_pin.sym} 740 880 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 20 1130 0 1 {name=l71 lab=b1}
C {lab_pin.sym} 20 1100 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1070 0 1 {name=l73 lab=b1}
C {lab_pin.sym} 340 1100 0 0 {name=l74 lab=a1}
C {lab_pin.sym} 380 1130 0 1 {name=l75 lab=nb1}
C {lab_pin.sym} 380 1100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1070 0 1 {name=l77 lab=nb1}
C {lab_pin.sym} 700 1100 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 740 1130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 740 1100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l82 lab=b1}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=q1b}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1290 0 1 {name=l85 lab=q1b}
C {lab_pin.sym} 340 1320 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 380 1350 0 1 {name=l87 lab=nq1}
C {lab_pin.sym} 380 1320 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1290 0 1 {name=l89 lab=nq1}
C {lab_pin.sym} 700 1320 0 0 {name=l90 lab=b1}
C {lab_pin.sym} 740 1350 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 740 1320 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1290 0 1 {name=l93 lab=init_up}
C {lab_pin.sym} 1060 1320 0 0 {name=l94 lab=rstb}
C {lab_pin.sym} 1100 1350 0 1 {name=l95 lab=q1b}
C {lab_pin.sym} 1100 1320 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1290 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1420 1320 0 0 {name=l162 lab=fo_init}
C {lab_pin.sym} 1460 1350 0 1 {name=l163 lab=init_up}
C {lab_pin.sym} 1460 1320 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1290 0 1 {name=l165 lab=q1b}
C {lab_pin.sym} 1780 1320 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 1820 1350 0 1 {name=l167 lab=init_down}
C {lab_pin.sym} 1820 1320 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1320 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1290 0 1 {name=l169 lab=init_down}
C {lab_pin.sym} 2140 1320 0 0 {name=l170 lab=fo_init}
C {lab_pin.sym} 2180 1350 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2180 1320 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l98 lab=q1b}
C {lab_pin.sym} 20 1570 0 1 {name=l99 lab=fo}
C {lab_pin.sym} 20 1540 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1510 0 1 {name=l101 lab=fo}
C {lab_pin.sym} 340 1540 0 0 {name=l102 lab=q1b}
C {lab_pin.sym} 380 1570 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 380 1540 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 1 {name=l105 lab=a2}
C {lab_pin.sym} -20 1760 0 0 {name=l106 lab=mod_in}
C {lab_pin.sym} 20 1790 0 1 {name=l107 lab=na2}
C {lab_pin.sym} 20 1760 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1730 0 1 {name=l109 lab=na2}
C {lab_pin.sym} 340 1760 0 0 {name=l110 lab=fo}
C {lab_pin.sym} 380 1790 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 380 1760 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1730 0 1 {name=l113 lab=pa3}
C {lab_pin.sym} 700 1760 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 740 1790 0 1 {name=l115 lab=a2}
C {lab_pin.sym} 740 1760 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1730 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1060 1760 0 0 {name=l118 lab=mod_in}
C {lab_pin.sym} 1100 1790 0 1 {name=l119 lab=pa3}
C {lab_pin.sym} 1100 1760 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1760 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1730 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1420 1760 0 0 {name=l122 lab=fo}
C {lab_pin.sym} 1460 1790 0 1 {name=l123 lab=pa3}
C {lab_pin.sym} 1460 1760 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 20 2010 0 1 {name=l127 lab=b2}
C {lab_pin.sym} 20 1980 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1950 0 1 {name=l129 lab=b2}
C {lab_pin.sym} 340 1980 0 0 {name=l130 lab=a2}
C {lab_pin.sym} 380 2010 0 1 {name=l131 lab=nb2}
C {lab_pin.sym} 380 1980 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1980 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1950 0 1 {name=l133 lab=nb2}
C {lab_pin.sym} 700 1980 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 740 2010 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 740 1980 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l138 lab=b2}
C {lab_pin.sym} 20 2230 0 1 {name=l139 lab=mb}
C {lab_pin.sym} 20 2200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2200 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2170 0 1 {name=l141 lab=mb}
C {lab_pin.sym} 340 2200 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 380 2230 0 1 {name=l143 lab=nmb}
C {lab_pin.sym} 380 2200 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2170 0 1 {name=l145 lab=nmb}
C {lab_pin.sym} 700 2200 0 0 {name=l146 lab=b2}
C {lab_pin.sym} 740 2230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 740 2200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2200 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2170 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1060 2200 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 1100 2230 0 1 {name=l151 lab=mb}
C {lab_pin.sym} 1100 2200 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2390 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 2420 0 0 {name=l154 lab=mb}
C {lab_pin.sym} 20 2450 0 1 {name=l155 lab=mod_out}
C {lab_pin.sym} 20 2420 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2420 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2390 0 1 {name=l157 lab=mod_out}
C {lab_pin.sym} 340 2420 0 0 {name=l158 lab=mb}
C {lab_pin.sym} 380 2450 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 380 2420 0 1 {name=l160 lab=VSS}
