* IGLA ring DCO
.subckt dco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b seg1 seg2 seg3
+ seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18 seg19 seg20
+ seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31 seg1_b seg2_b seg3_b seg4_b
+ seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b seg17_b
+ seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b
+ seg30_b seg31_b
+ dco_clk VDDA VDD VSS

* CONTROL
xdac ibias dco_en dco_start
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b seg1 seg2 seg3
+ seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18 seg19 seg20
+ seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31 seg1_b seg2_b seg3_b seg4_b
+ seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b seg17_b
+ seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b
+ seg30_b seg31_b
+ run vp vn VDDA VSS dco_dac

* RING
* Only the first stage is gated by run. The other two keep run tied high so that every stage
* has the same stack and the same edges.
xstage1 n3 run n1 vp vn VDDA VSS dco_stage
xstage2 n1 VDDA n2 vp vn VDDA VSS dco_stage
xstage3 n2 VDDA n3 vp vn VDDA VSS dco_stage

* BAND CAPACITORS
* A stopped ring rests with n1 and n3 high and n2 low. Each bank presets its off plates
* to its own node's resting level while run is low, so that no plate is pumped below VSS
* at the first swing.
xbank1 n1 band0 band1 band2 band3 run VDDA VDDA VSS dco_capbank
xbank2 n2 band0 band1 band2 band3 VDDA run VDDA VSS dco_capbank
xbank3 n3 band0 band1 band2 band3 run VDDA VDDA VSS dco_capbank

* OUTPUT
xbuf n1 dco_clk VDDA VDD VSS dco_buf

* WIRE ESTIMATES
cw_n1 n1 VSS 3f
cw_n2 n2 VSS 3f
cw_n3 n3 VSS 3f
cw_vp vp VSS 2f
cw_vn vn VSS 2f
cw_run run VSS 1f
cw_band0 band0 VSS 2f
cw_band1 band1 VSS 2f
cw_band2 band2 VSS 2f
cw_band3 band3 VSS 2f
.ends dco
