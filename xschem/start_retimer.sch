v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref_tdc}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=dco_start_req}
C {opin.sym} -440 -320 0 0 {name=p3 lab=dco_start}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sky130_stdcells/dfrtp_2.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref_tdc}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=dco_start_req}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=dco_start_req}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=dco_start}
T {request low clears the start at once} -60 -60 0 0 0.2 0.2 {}
