v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smallest cells: this path runs in standby} -60 -60 0 0 0.2 0.2 {}
T {drives a clkbuf_4 and 20 fF} 140 -60 0 0 0.2 0.2 {}
T {REF_IN on the bottom NMOS, so a gated input moves no charge from VDD} -60 140 0 0 0.2 0.2 {}
T {sharp edges into the replica, off in standby} 140 140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=REF_IN}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=tdc_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=ref_clk}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ref_tdc}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=REF_IN}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ref_in_b}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=ref_in_b}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=ref_clk}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 180 0 0 {name=l5 lab=tdc_en}
C {lab_pin.sym} -60 220 0 0 {name=l6 lab=REF_IN}
C {lab_pin.sym} 60 200 0 1 {name=l7 lab=ref_tdc_n}
C {sky130_stdcells/inv_4.sym} 200 200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 200 0 0 {name=l8 lab=ref_tdc_n}
C {lab_pin.sym} 240 200 0 1 {name=l9 lab=ref_tdc}
