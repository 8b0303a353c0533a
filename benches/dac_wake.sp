IGLA DCO wake bench: frequency in each reference cycle after a wake from standby, against the cycles before it
.param vdd=1.8
.param vdda=1.8
* The lock point of the corner: band 3, fine 1262 at tt (band 0, 1438 at slow and band 8,
* 1052 at fast, set with --at).
.param band=3
.param code=1262

.include ../spice/dco.sp
.include ../spice/div.sp

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* SEQUENCE
* A cold start with a long bias wait settles the gates first: dco_en and bias_en rise at 2 ns and
* the DCO starts 150 reference cycles later. Standby takes dco_en, bias_en and dco_start low on
* one edge at 2 us, as the sequencer does, and the wake raises dco_en and bias_en after the
* standby and starts the DCO 17 reference cycles later. Each control goes through two kit
* inverters for real edges.
.param standby=3u
.param sleep=2u
.param standby_time={standby}
.param wake={sleep + standby_time}
.csparam t_sleep={sleep}
.csparam t_wake={wake}
.csparam t_end={wake + 1.05u}
ven_src en_src 0 dc 0 pwl(0 0 2n 0 2.1n {vdd} {sleep} {vdd} {sleep + 0.1n} 0 {wake} 0 {wake + 0.1n} {vdd})
xen1 en_src VSS VSS VDD VDD en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDD VDD dco_en sky130_fd_sc_hd__inv_2
xbias_en1 en_src VSS VSS VDD VDD bias_en_mid sky130_fd_sc_hd__inv_1
xbias_en2 bias_en_mid VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_2
vstart_src start_src 0 dc 0 pwl(0 0 1502n 0 1502.1n {vdd} {sleep} {vdd} {sleep + 0.1n} 0
+ {wake + 170n} 0 {wake + 170.1n} {vdd})
xstart1 start_src VSS VSS VDD VDD start_mid sky130_fd_sc_hd__inv_1
xstart2 start_mid VSS VSS VDD VDD dco_start sky130_fd_sc_hd__inv_2
cw_en dco_en VSS 5f  $ wire estimate
cw_bias_en bias_en VSS 5f  $ wire estimate
cw_start dco_start VSS 5f  $ wire estimate

* BIAS
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate

* CODES
vband0 band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vfine0 fine0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vfineb0 fine0_b 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vfine1 fine1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vfineb1 fine1_b 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vfine2 fine2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vfineb2 fine2_b 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vfine3 fine3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vfineb3 fine3_b 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vfine4 fine4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vfineb4 fine4_b 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vfine5 fine5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vfineb5 fine5_b 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vseg1 seg1 0 {vdd*(floor(code/64) >= 1)}
vsegb1 seg1_b 0 {vdd*(floor(code/64) < 1)}
vseg2 seg2 0 {vdd*(floor(code/64) >= 2)}
vsegb2 seg2_b 0 {vdd*(floor(code/64) < 2)}
vseg3 seg3 0 {vdd*(floor(code/64) >= 3)}
vsegb3 seg3_b 0 {vdd*(floor(code/64) < 3)}
vseg4 seg4 0 {vdd*(floor(code/64) >= 4)}
vsegb4 seg4_b 0 {vdd*(floor(code/64) < 4)}
vseg5 seg5 0 {vdd*(floor(code/64) >= 5)}
vsegb5 seg5_b 0 {vdd*(floor(code/64) < 5)}
vseg6 seg6 0 {vdd*(floor(code/64) >= 6)}
vsegb6 seg6_b 0 {vdd*(floor(code/64) < 6)}
vseg7 seg7 0 {vdd*(floor(code/64) >= 7)}
vsegb7 seg7_b 0 {vdd*(floor(code/64) < 7)}
vseg8 seg8 0 {vdd*(floor(code/64) >= 8)}
vsegb8 seg8_b 0 {vdd*(floor(code/64) < 8)}
vseg9 seg9 0 {vdd*(floor(code/64) >= 9)}
vsegb9 seg9_b 0 {vdd*(floor(code/64) < 9)}
vseg10 seg10 0 {vdd*(floor(code/64) >= 10)}
vsegb10 seg10_b 0 {vdd*(floor(code/64) < 10)}
vseg11 seg11 0 {vdd*(floor(code/64) >= 11)}
vsegb11 seg11_b 0 {vdd*(floor(code/64) < 11)}
vseg12 seg12 0 {vdd*(floor(code/64) >= 12)}
vsegb12 seg12_b 0 {vdd*(floor(code/64) < 12)}
vseg13 seg13 0 {vdd*(floor(code/64) >= 13)}
vsegb13 seg13_b 0 {vdd*(floor(code/64) < 13)}
vseg14 seg14 0 {vdd*(floor(code/64) >= 14)}
vsegb14 seg14_b 0 {vdd*(floor(code/64) < 14)}
vseg15 seg15 0 {vdd*(floor(code/64) >= 15)}
vsegb15 seg15_b 0 {vdd*(floor(code/64) < 15)}
vseg16 seg16 0 {vdd*(floor(code/64) >= 16)}
vsegb16 seg16_b 0 {vdd*(floor(code/64) < 16)}
vseg17 seg17 0 {vdd*(floor(code/64) >= 17)}
vsegb17 seg17_b 0 {vdd*(floor(code/64) < 17)}
vseg18 seg18 0 {vdd*(floor(code/64) >= 18)}
vsegb18 seg18_b 0 {vdd*(floor(code/64) < 18)}
vseg19 seg19 0 {vdd*(floor(code/64) >= 19)}
vsegb19 seg19_b 0 {vdd*(floor(code/64) < 19)}
vseg20 seg20 0 {vdd*(floor(code/64) >= 20)}
vsegb20 seg20_b 0 {vdd*(floor(code/64) < 20)}
vseg21 seg21 0 {vdd*(floor(code/64) >= 21)}
vsegb21 seg21_b 0 {vdd*(floor(code/64) < 21)}
vseg22 seg22 0 {vdd*(floor(code/64) >= 22)}
vsegb22 seg22_b 0 {vdd*(floor(code/64) < 22)}
vseg23 seg23 0 {vdd*(floor(code/64) >= 23)}
vsegb23 seg23_b 0 {vdd*(floor(code/64) < 23)}
vseg24 seg24 0 {vdd*(floor(code/64) >= 24)}
vsegb24 seg24_b 0 {vdd*(floor(code/64) < 24)}
vseg25 seg25 0 {vdd*(floor(code/64) >= 25)}
vsegb25 seg25_b 0 {vdd*(floor(code/64) < 25)}
vseg26 seg26 0 {vdd*(floor(code/64) >= 26)}
vsegb26 seg26_b 0 {vdd*(floor(code/64) < 26)}
vseg27 seg27 0 {vdd*(floor(code/64) >= 27)}
vsegb27 seg27_b 0 {vdd*(floor(code/64) < 27)}
vseg28 seg28 0 {vdd*(floor(code/64) >= 28)}
vsegb28 seg28_b 0 {vdd*(floor(code/64) < 28)}
vseg29 seg29 0 {vdd*(floor(code/64) >= 29)}
vsegb29 seg29_b 0 {vdd*(floor(code/64) < 29)}
vseg30 seg30 0 {vdd*(floor(code/64) >= 30)}
vsegb30 seg30_b 0 {vdd*(floor(code/64) < 30)}
vseg31 seg31 0 {vdd*(floor(code/64) >= 31)}
vsegb31 seg31_b 0 {vdd*(floor(code/64) < 31)}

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
tran 20p $&t_end 0 20p

* Supply current of the DCO and bias in standby, once the stopped nodes have settled
let from = t_sleep + 1u
let to = t_wake - 0.2u
meas tran i_standby avg i(vvdda) from=$&from to=$&to
let i_standby_ua = -i_standby * 1e6
echo "i_vdda_standby_ua = $&i_standby_ua"
wrdata dac_wake_waves.txt v(dco_clk) v(dco_start) v(dco_en) v(xdco.xdac.vb) v(xdco.xdac.vbase) v(xdco.xdac.link)
.endc
.end
