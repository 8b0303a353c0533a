v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MODULUS EXTENSION} 0 -120 0 0 0.2 0.2 {}
T {PULSE STRETCH AND OUTPUT} 0 280 0 0 0.2 0.2 {}
T {static, smallest cell} -60 -70 0 0 0.2 0.2 {}
T {cell 3 bypassed below N = 8} 360 -70 0 0 0.2 0.2 {}
T {modulus of the last active cell} 780 -70 0 0 0.2 0.2 {}
T {stretch when the last cell divides by 3} 1200 -70 0 0 0.2 0.2 {}
T {static, smallest cell} -60 230 0 0 0.2 0.2 {}
T {one fo1 period later, with two input periods of setup} 360 230 0 0 0.2 0.2 {}
T {rising edge from mod_last, two for the buffer input} 780 230 0 0 0.2 0.2 {}
T {drives the TDC line and its wire, low until div_clk_en} 1200 230 0 0 0.2 0.2 {}
T {hides the pulse that starts at reset release} 1620 230 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=div_n1}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=div_n2}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=div_n3}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=div_rst}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=fo1}
C {ipin.sym} -600 0 0 0 {name=p6 lab=mod2}
C {ipin.sym} -600 40 0 0 {name=p7 lab=mod3}
C {opin.sym} -400 80 0 0 {name=p8 lab=mod_in2}
C {opin.sym} -400 120 0 0 {name=p12 lab=n3b}
C {opin.sym} -400 160 0 0 {name=p9 lab=div_clk}
C {iopin.sym} -600 200 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 240 0 0 {name=p11 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=div_n3}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=n3b}
C {sky130_stdcells/or2_1.sym} 420 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -20 0 0 {name=l3 lab=mod3}
C {lab_pin.sym} 360 20 0 0 {name=l4 lab=n3b}
C {lab_pin.sym} 480 0 0 1 {name=l5 lab=mod_in2}
C {sky130_stdcells/mux2_1.sym} 840 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 800 -20 0 0 {name=l6 lab=mod2}
C {lab_pin.sym} 800 20 0 0 {name=l7 lab=mod3}
C {lab_pin.sym} 800 60 0 0 {name=l8 lab=div_n3}
C {lab_pin.sym} 880 0 0 1 {name=l9 lab=mod_last}
C {sky130_stdcells/mux2_1.sym} 1260 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 -20 0 0 {name=l10 lab=div_n1}
C {lab_pin.sym} 1220 20 0 0 {name=l11 lab=div_n2}
C {lab_pin.sym} 1220 60 0 0 {name=l12 lab=div_n3}
C {lab_pin.sym} 1300 0 0 1 {name=l13 lab=stretch_en}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l14 lab=div_rst}
C {lab_pin.sym} 40 300 0 1 {name=l15 lab=rst_b}
C {sky130_stdcells/dfrtp_1.sym} 420 300 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 330 280 0 0 {name=l16 lab=fo1}
C {lab_pin.sym} 330 300 0 0 {name=l17 lab=mod_last}
C {lab_pin.sym} 330 320 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 510 280 0 1 {name=l19 lab=mod_late}
C {sky130_stdcells/a21o_2.sym} 840 300 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 260 0 0 {name=l20 lab=mod_late}
C {lab_pin.sym} 760 300 0 0 {name=l21 lab=stretch_en}
C {lab_pin.sym} 760 340 0 0 {name=l22 lab=mod_last}
C {lab_pin.sym} 920 300 0 1 {name=l23 lab=div_clk_int}
C {sky130_stdcells/and2_4.sym} 1260 300 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 280 0 0 {name=l24 lab=div_clk_int}
C {lab_pin.sym} 1200 320 0 0 {name=l26 lab=div_clk_en}
C {lab_pin.sym} 1320 300 0 1 {name=l25 lab=div_clk}
C {sky130_stdcells/dfrtn_1.sym} 1680 300 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1590 280 0 0 {name=l27 lab=div_clk_int}
C {lab_pin.sym} 1590 300 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1590 320 0 0 {name=l29 lab=rst_b}
C {lab_pin.sym} 1770 280 0 1 {name=l30 lab=div_clk_en}
