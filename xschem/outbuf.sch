v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two flops: out_en is asynchronous to dco_clk} -60 -60 0 0 0.2 0.2 {}
T {second stage for metastability} 240 -60 0 0 0.2 0.2 {}
T {open while dco_clk is low, so gate_en never moves under a high phase} 540 -60 0 0 0.2 0.2 {}
T {smallest NAND keeps the dco_clk load low} 840 -60 0 0 0.2 0.2 {}
T {taper of about 4 into 200 fF} 1040 -60 0 0 0.2 0.2 {}
T {two in parallel for about 100 ps edges} 1440 90 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dco_clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=out_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=CLK_OUT}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=dco_clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=out_en}
C {lab_pin.sym} 90 -10 0 1 {name=l3 lab=sync1}
C {sky130_stdcells/dfxtp_1.sym} 300 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -10 0 0 {name=l4 lab=dco_clk}
C {lab_pin.sym} 210 10 0 0 {name=l5 lab=sync1}
C {lab_pin.sym} 390 -10 0 1 {name=l6 lab=sync2}
C {sky130_stdcells/dlxtn_1.sym} 600 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -10 0 0 {name=l7 lab=sync2}
C {lab_pin.sym} 510 10 0 0 {name=l8 lab=dco_clk}
C {lab_pin.sym} 690 -10 0 1 {name=l9 lab=gate_en}
C {sky130_stdcells/nand2_1.sym} 900 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -20 0 0 {name=l10 lab=gate_en}
C {lab_pin.sym} 840 20 0 0 {name=l11 lab=dco_clk}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=clk_gated_n}
C {sky130_stdcells/clkinv_2.sym} 1100 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=clk_gated_n}
C {lab_pin.sym} 1140 0 0 1 {name=l14 lab=drive1}
C {sky130_stdcells/clkinv_8.sym} 1300 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=drive1}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=drive2}
C {sky130_stdcells/clkinv_16.sym} 1500 0 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=drive2}
C {lab_pin.sym} 1540 0 0 1 {name=l18 lab=CLK_OUT}
C {sky130_stdcells/clkinv_16.sym} 1500 150 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 150 0 0 {name=l19 lab=drive2}
C {lab_pin.sym} 1540 150 0 1 {name=l20 lab=CLK_OUT}
