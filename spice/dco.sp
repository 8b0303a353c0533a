* IGLA ring DCO
.subckt dco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ dco_clk VDDA VDD VSS

* CONTROL
xdac ibias dco_en dco_start fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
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
