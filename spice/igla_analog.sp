* IGLA analog top
.subckt igla_analog REF_IN CLK_OUT ref_clk div_clk presc_clk
+ tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7
+ bias_en dco_en tdc_en cal_en dco_start_req div_rst out_en
+ div_n0 div_n1 div_n2 div_n3 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16
+ seg17 seg18 seg19 seg20 seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31
+ seg1_b seg2_b seg3_b seg4_b seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b
+ seg17_b seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b seg30_b seg31_b
+ VDDA VDD VSS

* REFERENCE
xrefbuf REF_IN tdc_en ref_clk ref_tdc VDD VSS refbuf

* BIAS AND DCO
xbias bias_en ibias VDDA VSS bias
xdco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16
+ seg17 seg18 seg19 seg20 seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31
+ seg1_b seg2_b seg3_b seg4_b seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b
+ seg17_b seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b seg30_b seg31_b
+ dco_clk VDDA VDD VSS dco

* FEEDBACK DIVIDER
xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD VSS div

* TDC AND PRESCALER
xtdc div_clk ref_tdc tdc_en cal_en dco_start_req
+ tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7
+ ring_clk dco_start VDD VSS tdc
xpresc ring_clk cal_en presc_clk VDD VSS presc

* OUTPUT
xoutbuf dco_clk out_en CLK_OUT VDD VSS outbuf

* WIRE ESTIMATES
* Long runs between blocks, about 100 um of metal 2 each.
cw_ibias ibias VSS 5f
cw_dco_clk dco_clk VSS 10f
cw_div_clk div_clk VSS 8f
cw_ref_tdc ref_tdc VSS 8f
cw_dco_start dco_start VSS 5f
cw_ring_clk ring_clk VSS 3f
.ends igla_analog
