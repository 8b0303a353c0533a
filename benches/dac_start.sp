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
vfine1 fine1 0 0
vfine2 fine2 0 {vdd}
vfine3 fine3 0 {vdd}
vfine4_src fine4_src 0 dc {vdd} pwl(0 {vdd} 560n {vdd} 560.1n 0 680n 0 680.1n {vdd})
xfine4_1 fine4_src VSS VSS VDD VDD fine4_mid sky130_fd_sc_hd__inv_1
xfine4_2 fine4_mid VSS VSS VDD VDD fine4 sky130_fd_sc_hd__inv_2
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 {vdd}
vfine8 fine8 0 {vdd}
vfine9 fine9 0 {vdd}
vfine10 fine10 0 0
cw_fine4 fine4 VSS 5f  $ wire estimate

* DEVICE UNDER TEST
xdco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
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
