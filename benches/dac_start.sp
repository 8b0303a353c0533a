IGLA DCO DAC bench: mirror gate settling at the start, held-code drift and a fine-code step
.param vdd=1.8
.param vdda=1.8

.include ../spice/dco.sp
.include ../spice/div.sp

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* SEQUENCE
* BIAS begins at 2 ns and the DCO starts BIAS_WAIT (32 reference cycles) later, as the
* sequencer drives them. Each control goes through two kit inverters for real edges.
ven_src en_src 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
xen1 en_src VSS VSS VDD VDD en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDD VDD dco_en sky130_fd_sc_hd__inv_2
xbias_en1 en_src VSS VSS VDD VDD bias_en_mid sky130_fd_sc_hd__inv_1
xbias_en2 bias_en_mid VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_2
vstart_src start_src 0 dc 0 pwl(0 0 322n 0 322.1n {vdd})
xstart1 start_src VSS VSS VDD VDD start_mid sky130_fd_sc_hd__inv_1
xstart2 start_mid VSS VSS VDD VDD dco_start sky130_fd_sc_hd__inv_2
cw_en dco_en VSS 5f  $ wire estimate
cw_bias_en bias_en VSS 5f  $ wire estimate
cw_start dco_start VSS 5f  $ wire estimate

* BIAS
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate

* CODES
* Band 3, fine 924, then fine4 steps the code to 908 at 560 ns and back at 680 ns.
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vfine0 fine0 0 0
vfineb0 fine0_b 0 {vdd}
vfine1 fine1 0 0
vfineb1 fine1_b 0 {vdd}
vfine2 fine2 0 {vdd}
vfineb2 fine2_b 0 0
vfine3 fine3 0 {vdd}
vfineb3 fine3_b 0 0
vfine4_src fine4_src 0 dc {vdd} pwl(0 {vdd} 560n {vdd} 560.1n 0 680n 0 680.1n {vdd})
xfine4_1 fine4_src VSS VSS VDD VDD fine4_mid sky130_fd_sc_hd__inv_1
xfine4_2 fine4_mid VSS VSS VDD VDD fine4 sky130_fd_sc_hd__inv_2
xfine4_b1 fine4_src VSS VSS VDD VDD fine4_b_mid1 sky130_fd_sc_hd__inv_1
xfine4_b2 fine4_b_mid1 VSS VSS VDD VDD fine4_b_mid2 sky130_fd_sc_hd__inv_1
xfine4_b3 fine4_b_mid2 VSS VSS VDD VDD fine4_b sky130_fd_sc_hd__inv_2
vfine5 fine5 0 0
vfineb5 fine5_b 0 {vdd}
vseg1 seg1 0 {vdd}
vseg2 seg2 0 {vdd}
vseg3 seg3 0 {vdd}
vseg4 seg4 0 {vdd}
vseg5 seg5 0 {vdd}
vseg6 seg6 0 {vdd}
vseg7 seg7 0 {vdd}
vseg8 seg8 0 {vdd}
vseg9 seg9 0 {vdd}
vseg10 seg10 0 {vdd}
vseg11 seg11 0 {vdd}
vseg12 seg12 0 {vdd}
vseg13 seg13 0 {vdd}
vseg14 seg14 0 {vdd}
vseg15 seg15 0 0
vseg16 seg16 0 0
vseg17 seg17 0 0
vseg18 seg18 0 0
vseg19 seg19 0 0
vseg20 seg20 0 0
vseg21 seg21 0 0
vseg22 seg22 0 0
vseg23 seg23 0 0
vseg24 seg24 0 0
vseg25 seg25 0 0
vseg26 seg26 0 0
vseg27 seg27 0 0
vseg28 seg28 0 0
vseg29 seg29 0 0
vseg30 seg30 0 0
vseg31 seg31 0 0
vsegb1 seg1_b 0 0
vsegb2 seg2_b 0 0
vsegb3 seg3_b 0 0
vsegb4 seg4_b 0 0
vsegb5 seg5_b 0 0
vsegb6 seg6_b 0 0
vsegb7 seg7_b 0 0
vsegb8 seg8_b 0 0
vsegb9 seg9_b 0 0
vsegb10 seg10_b 0 0
vsegb11 seg11_b 0 0
vsegb12 seg12_b 0 0
vsegb13 seg13_b 0 0
vsegb14 seg14_b 0 0
vsegb15 seg15_b 0 {vdd}
vsegb16 seg16_b 0 {vdd}
vsegb17 seg17_b 0 {vdd}
vsegb18 seg18_b 0 {vdd}
vsegb19 seg19_b 0 {vdd}
vsegb20 seg20_b 0 {vdd}
vsegb21 seg21_b 0 {vdd}
vsegb22 seg22_b 0 {vdd}
vsegb23 seg23_b 0 {vdd}
vsegb24 seg24_b 0 {vdd}
vsegb25 seg25_b 0 {vdd}
vsegb26 seg26_b 0 {vdd}
vsegb27 seg27_b 0 {vdd}
vsegb28 seg28_b 0 {vdd}
vsegb29 seg29_b 0 {vdd}
vsegb30 seg30_b 0 {vdd}
vsegb31 seg31_b 0 {vdd}
cw_fine4 fine4 VSS 5f  $ wire estimate
cw_fine4_b fine4_b VSS 5f  $ wire estimate

* DEVICE UNDER TEST
xdco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b seg1 seg2 seg3
+ seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18 seg19 seg20
+ seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31 seg1_b seg2_b seg3_b seg4_b
+ seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b seg17_b
+ seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b
+ seg30_b seg31_b
+ dco_clk VDDA VDD VSS dco
cw_clk dco_clk VSS 10f  $ wire estimate

* DIVIDER AT N = 10
vdiv_n0 div_n0 0 0
vdiv_n1 div_n1 0 {vdd}
vdiv_n2 div_n2 0 0
vdiv_n3 div_n3 0 {vdd}
vdiv_rst div_rst 0 0
xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD VSS div
xline div_clk VSS VSS VDD VDD line_in sky130_fd_sc_hd__inv_2
cw_div div_clk VSS 8f  $ wire estimate

* OUTPUT BUFFER
vout_en out_en 0 {vdd}
xout dco_clk out_en CLK_OUT VDD VSS outbuf
cload CLK_OUT VSS 200f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settled mirror gate, with the bias and DCO enabled and the ring held
op
let vb_final = v(xdco.xdac.vb)
set vb_final_text = "$&vb_final"
echo "vb_final_v = $vb_final_text"
destroy all

tran 20p 800n 0 20p
meas tran vb_start find v(xdco.xdac.vb) when v(dco_start)=0.9 rise=1
let vb_error_ppm = abs(vb_start / $vb_final_text - 1) * 1e6
echo "vb_start_v = $&vb_start"
echo "vb_settle_ppm = $&vb_error_ppm"
wrdata dac_start_waves.txt v(dco_clk) v(dco_start) v(xdco.xdac.vb) v(xdco.vp) v(xdco.xdac.vb_diode) v(xdco.xdac.start_b)
.endc
.end
