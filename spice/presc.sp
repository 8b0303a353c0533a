* calibration prescaler, ring_clk divided by 32

.subckt presc ring_clk cal_en presc_clk VDD VSS

* RIPPLE TOGGLES
xstage1 ring_clk cal_en q1 VDD VSS tspc_t
xstage2 q1 cal_en q2 VDD VSS tspc_t
xstage3 q2 cal_en q3 VDD VSS tspc_t
xstage4 q3 cal_en q4 VDD VSS tspc_t
xstage5 q4 cal_en presc_clk VDD VSS tspc_t

* WIRE ESTIMATES
cw_q1 q1 VSS 1f
cw_q2 q2 VSS 1f
cw_q3 q3 VSS 1f
cw_q4 q4 VSS 1f
cw_en cal_en VSS 3f
.ends presc
