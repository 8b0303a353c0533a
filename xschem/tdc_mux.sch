v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=div_clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=t8}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=tdc_en}
C {opin.sym} -440 -240 0 0 {name=p5 lab=t0}
C {opin.sym} -440 -200 0 0 {name=p6 lab=ring_clk}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
T {DECODE} -200 -560 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -200 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -400 0 0 {name=l1 lab=cal_en}
C {lab_pin.sym} -160 -400 0 1 {name=l2 lab=cal_b}
C {sky130_stdcells/inv_1.sym} -200 -300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -300 0 0 {name=l3 lab=tdc_en}
C {lab_pin.sym} -160 -300 0 1 {name=l4 lab=en_b}
C {sky130_stdcells/nor2_1.sym} 0 -400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -420 0 0 {name=l5 lab=cal_en}
C {lab_pin.sym} -60 -380 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 60 -400 0 1 {name=l7 lab=sel_div}
C {sky130_stdcells/nor2_1.sym} 0 -250 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -270 0 0 {name=l8 lab=cal_b}
C {lab_pin.sym} -60 -230 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 60 -250 0 1 {name=l10 lab=sel_ring}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -400 0 0 {name=l11 lab=sel_div}
C {lab_pin.sym} 240 -400 0 1 {name=l12 lab=sel_div_b}
C {sky130_stdcells/inv_1.sym} 200 -250 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -250 0 0 {name=l13 lab=sel_ring}
C {lab_pin.sym} 240 -250 0 1 {name=l14 lab=sel_ring_b}
T {MUX} -200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MB1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=in_b}
C {lab_pin.sym} -20 -80 0 0 {name=l16 lab=div_clk}
C {lab_pin.sym} 20 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l18 lab=VDD}
T {buffer gives t0 the edge of a line tap whatever drives div_clk} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MB1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=in_b}
C {lab_pin.sym} -20 80 0 0 {name=l20 lab=div_clk}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MB2P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -110 0 1 {name=l23 lab=in_buf}
C {lab_pin.sym} 220 -80 0 0 {name=l24 lab=in_b}
C {lab_pin.sym} 260 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 260 -80 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MB2N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 50 0 1 {name=l27 lab=in_buf}
C {lab_pin.sym} 220 80 0 0 {name=l28 lab=in_b}
C {lab_pin.sym} 260 110 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -80 0 0 {name=MTN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -110 0 1 {name=l31 lab=in_buf}
C {lab_pin.sym} 460 -80 0 0 {name=l32 lab=sel_div}
C {lab_pin.sym} 500 -50 0 1 {name=l33 lab=mx}
C {lab_pin.sym} 500 -80 0 1 {name=l34 lab=VSS}
T {transmission gates keep the ring input load near that of a line tap} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 80 0 0 {name=MTP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 50 0 1 {name=l35 lab=in_buf}
C {lab_pin.sym} 460 80 0 0 {name=l36 lab=sel_div_b}
C {lab_pin.sym} 500 110 0 1 {name=l37 lab=mx}
C {lab_pin.sym} 500 80 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -80 0 0 {name=MTN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -110 0 1 {name=l39 lab=t8}
C {lab_pin.sym} 700 -80 0 0 {name=l40 lab=sel_ring}
C {lab_pin.sym} 740 -50 0 1 {name=l41 lab=mx}
C {lab_pin.sym} 740 -80 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 80 0 0 {name=MTP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 50 0 1 {name=l43 lab=t8}
C {lab_pin.sym} 700 80 0 0 {name=l44 lab=sel_ring_b}
C {lab_pin.sym} 740 110 0 1 {name=l45 lab=mx}
C {lab_pin.sym} 740 80 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 50 0 1 {name=l47 lab=mx}
C {lab_pin.sym} 940 80 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 980 110 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 980 80 0 1 {name=l50 lab=VSS}
T {holds mx low in standby, so the node never floats} 1020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MOP W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -110 0 1 {name=l51 lab=t0}
C {lab_pin.sym} 1180 -80 0 0 {name=l52 lab=mx}
C {lab_pin.sym} 1220 -50 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l54 lab=VDD}
T {same size and edge rate as a line stage} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 80 0 0 {name=MON W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 50 0 1 {name=l55 lab=t0}
C {lab_pin.sym} 1180 80 0 0 {name=l56 lab=mx}
C {lab_pin.sym} 1220 110 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l58 lab=VSS}
T {RING OUTPUT} 1600 -400 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} 1700 -250 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 -270 0 0 {name=l59 lab=t8}
C {lab_pin.sym} 1640 -230 0 0 {name=l60 lab=cal_en}
C {lab_pin.sym} 1760 -250 0 1 {name=l61 lab=ring_b}
T {nand2_2 brings the t8 load up to that of the other taps} 1640 -310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1900 -250 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -250 0 0 {name=l62 lab=ring_b}
C {lab_pin.sym} 1940 -250 0 1 {name=l63 lab=ring_clk}
