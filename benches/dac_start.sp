IGLA DCO DAC bench: mirror gate settling at the start, dump node against vp, held-code drift and a fine-code step
.param vdd=1.8
.param vdda=1.8

.include ../spice/dco.sp
.include ../spice/div.sp

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* SEQUENCE
* BIAS begins at 2 ns and the DCO starts 113 reference cycles later, the shortest wait after a
* cold enable (BIAS_WAIT 17 and the 96 cycles of the cold settling). Each control goes through two kit inverters for real edges.
ven_src en_src 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
xen1 en_src VSS VSS VDD VDD en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDD VDD dco_en sky130_fd_sc_hd__inv_2
xbias_en1 en_src VSS VSS VDD VDD bias_en_mid sky130_fd_sc_hd__inv_1
xbias_en2 bias_en_mid VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_2
vstart_src start_src 0 dc 0 pwl(0 0 1132n 0 1132.1n {vdd})
xstart1 start_src VSS VSS VDD VDD start_mid sky130_fd_sc_hd__inv_1
xstart2 start_mid VSS VSS VDD VDD dco_start sky130_fd_sc_hd__inv_2
cw_en dco_en VSS 5f  $ wire estimate
cw_bias_en bias_en VSS 5f  $ wire estimate
cw_start dco_start VSS 5f  $ wire estimate

* BIAS
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate

* CODES
* Band 3, fine 924 from vcode, then fine4 steps the code to 908 at 1520 ns and back at 1640 ns.
* fine4 and its complement pass through kit inverters for real edges.
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vcode code 0 924
vstep step 0 dc 0 pwl(0 0 1520n 0 1520.1n 1 1640n 1 1640.1n 0)
bfine0 fine0 0 v = {vdd} * (floor(v(code) / 1 + 0.5e-3) - 2 * floor(v(code) / 2 + 0.5e-3))
bfine0_b fine0_b 0 v = {vdd} - v(fine0)
bfine1 fine1 0 v = {vdd} * (floor(v(code) / 2 + 0.5e-3) - 2 * floor(v(code) / 4 + 0.5e-3))
bfine1_b fine1_b 0 v = {vdd} - v(fine1)
bfine2 fine2 0 v = {vdd} * (floor(v(code) / 4 + 0.5e-3) - 2 * floor(v(code) / 8 + 0.5e-3))
bfine2_b fine2_b 0 v = {vdd} - v(fine2)
bfine3 fine3 0 v = {vdd} * (floor(v(code) / 8 + 0.5e-3) - 2 * floor(v(code) / 16 + 0.5e-3))
bfine3_b fine3_b 0 v = {vdd} - v(fine3)
bfine4_src fine4_src 0 v = {vdd} * ((floor(v(code) / 16 + 0.5e-3) - 2 * floor(v(code) / 32 + 0.5e-3)) - v(step))
bfine5 fine5 0 v = {vdd} * (floor(v(code) / 32 + 0.5e-3) - 2 * floor(v(code) / 64 + 0.5e-3))
bfine5_b fine5_b 0 v = {vdd} - v(fine5)
xfine4_1 fine4_src VSS VSS VDD VDD fine4_mid sky130_fd_sc_hd__inv_1
xfine4_2 fine4_mid VSS VSS VDD VDD fine4 sky130_fd_sc_hd__inv_2
xfine4_b1 fine4_src VSS VSS VDD VDD fine4_b_mid1 sky130_fd_sc_hd__inv_1
xfine4_b2 fine4_b_mid1 VSS VSS VDD VDD fine4_b_mid2 sky130_fd_sc_hd__inv_1
xfine4_b3 fine4_b_mid2 VSS VSS VDD VDD fine4_b sky130_fd_sc_hd__inv_2
bseg1 seg1 0 v = {vdd} * u(v(code) - 63.5)
bseg1_b seg1_b 0 v = {vdd} - v(seg1)
bseg2 seg2 0 v = {vdd} * u(v(code) - 127.5)
bseg2_b seg2_b 0 v = {vdd} - v(seg2)
bseg3 seg3 0 v = {vdd} * u(v(code) - 191.5)
bseg3_b seg3_b 0 v = {vdd} - v(seg3)
bseg4 seg4 0 v = {vdd} * u(v(code) - 255.5)
bseg4_b seg4_b 0 v = {vdd} - v(seg4)
bseg5 seg5 0 v = {vdd} * u(v(code) - 319.5)
bseg5_b seg5_b 0 v = {vdd} - v(seg5)
bseg6 seg6 0 v = {vdd} * u(v(code) - 383.5)
bseg6_b seg6_b 0 v = {vdd} - v(seg6)
bseg7 seg7 0 v = {vdd} * u(v(code) - 447.5)
bseg7_b seg7_b 0 v = {vdd} - v(seg7)
bseg8 seg8 0 v = {vdd} * u(v(code) - 511.5)
bseg8_b seg8_b 0 v = {vdd} - v(seg8)
bseg9 seg9 0 v = {vdd} * u(v(code) - 575.5)
bseg9_b seg9_b 0 v = {vdd} - v(seg9)
bseg10 seg10 0 v = {vdd} * u(v(code) - 639.5)
bseg10_b seg10_b 0 v = {vdd} - v(seg10)
bseg11 seg11 0 v = {vdd} * u(v(code) - 703.5)
bseg11_b seg11_b 0 v = {vdd} - v(seg11)
bseg12 seg12 0 v = {vdd} * u(v(code) - 767.5)
bseg12_b seg12_b 0 v = {vdd} - v(seg12)
bseg13 seg13 0 v = {vdd} * u(v(code) - 831.5)
bseg13_b seg13_b 0 v = {vdd} - v(seg13)
bseg14 seg14 0 v = {vdd} * u(v(code) - 895.5)
bseg14_b seg14_b 0 v = {vdd} - v(seg14)
bseg15 seg15 0 v = {vdd} * u(v(code) - 959.5)
bseg15_b seg15_b 0 v = {vdd} - v(seg15)
bseg16 seg16 0 v = {vdd} * u(v(code) - 1023.5)
bseg16_b seg16_b 0 v = {vdd} - v(seg16)
bseg17 seg17 0 v = {vdd} * u(v(code) - 1087.5)
bseg17_b seg17_b 0 v = {vdd} - v(seg17)
bseg18 seg18 0 v = {vdd} * u(v(code) - 1151.5)
bseg18_b seg18_b 0 v = {vdd} - v(seg18)
bseg19 seg19 0 v = {vdd} * u(v(code) - 1215.5)
bseg19_b seg19_b 0 v = {vdd} - v(seg19)
bseg20 seg20 0 v = {vdd} * u(v(code) - 1279.5)
bseg20_b seg20_b 0 v = {vdd} - v(seg20)
bseg21 seg21 0 v = {vdd} * u(v(code) - 1343.5)
bseg21_b seg21_b 0 v = {vdd} - v(seg21)
bseg22 seg22 0 v = {vdd} * u(v(code) - 1407.5)
bseg22_b seg22_b 0 v = {vdd} - v(seg22)
bseg23 seg23 0 v = {vdd} * u(v(code) - 1471.5)
bseg23_b seg23_b 0 v = {vdd} - v(seg23)
bseg24 seg24 0 v = {vdd} * u(v(code) - 1535.5)
bseg24_b seg24_b 0 v = {vdd} - v(seg24)
bseg25 seg25 0 v = {vdd} * u(v(code) - 1599.5)
bseg25_b seg25_b 0 v = {vdd} - v(seg25)
bseg26 seg26 0 v = {vdd} * u(v(code) - 1663.5)
bseg26_b seg26_b 0 v = {vdd} - v(seg26)
bseg27 seg27 0 v = {vdd} * u(v(code) - 1727.5)
bseg27_b seg27_b 0 v = {vdd} - v(seg27)
bseg28 seg28 0 v = {vdd} * u(v(code) - 1791.5)
bseg28_b seg28_b 0 v = {vdd} - v(seg28)
bseg29 seg29 0 v = {vdd} * u(v(code) - 1855.5)
bseg29_b seg29_b 0 v = {vdd} - v(seg29)
bseg30 seg30 0 v = {vdd} * u(v(code) - 1919.5)
bseg30_b seg30_b 0 v = {vdd} - v(seg30)
bseg31 seg31 0 v = {vdd} * u(v(code) - 1983.5)
bseg31_b seg31_b 0 v = {vdd} - v(seg31)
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

* DUMP NODE ACROSS THE SPAN
* Operating points of the held ring at five codes
set dump_errors = ( )
foreach fine 0 256 1024 1792 2047
  alter vcode dc = $fine
  op
  let dump_error = (v(xdco.xdac.vd) - v(xdco.vp)) * 1e3
  echo "dump_error_c{$fine}_mv = $&dump_error"
  let dump_size = abs(dump_error)
  set dump_errors = ( $dump_errors $&dump_size )
  destroy all
end
compose dump_error_list values $dump_errors
let dump_worst = vecmax(dump_error_list)
echo "dump_error_max_mv = $&dump_worst"
destroy all

* Settled mirror gates at fine 924, with the bias and DCO enabled and the ring held
alter vcode dc = 924
op
let vb_final = v(xdco.xdac.vb)
let vbase_final = v(xdco.xdac.vbase)
set vb_final_text = "$&vb_final"
set vbase_final_text = "$&vbase_final"
echo "vb_final_v = $vb_final_text"
echo "vbase_final_v = $vbase_final_text"
destroy all

* START
* The gates' error at the start and 1 us after it, as a share of their settled values
tran 20p 2.2u 0 20p
meas tran vb_start find v(xdco.xdac.vb) when v(dco_start)=0.9 rise=1
meas tran vbase_start find v(xdco.xdac.vbase) when v(dco_start)=0.9 rise=1
meas tran vb_later find v(xdco.xdac.vb) at=2.133u
meas tran vbase_later find v(xdco.xdac.vbase) at=2.133u
let vb_error_ppm = (vb_start / $vb_final_text - 1) * 1e6
let vb_later_ppm = (vb_later / $vb_final_text - 1) * 1e6
let vbase_error_ppm = (vbase_start / $vbase_final_text - 1) * 1e6
let vbase_later_ppm = (vbase_later / $vbase_final_text - 1) * 1e6
echo "vb_start_v = $&vb_start"
echo "vb_settle_ppm = $&vb_error_ppm"
echo "vb_1us_ppm = $&vb_later_ppm"
echo "vbase_settle_ppm = $&vbase_error_ppm"
echo "vbase_1us_ppm = $&vbase_later_ppm"
wrdata dac_start_waves.txt v(dco_clk) v(dco_start) v(xdco.xdac.vb) v(xdco.vp) v(xdco.xdac.vb_diode) v(xdco.xdac.vbase) v(xdco.xdac.vd) v(xdco.xdac.fast) v(xdco.xdac.link)
.endc
.end
