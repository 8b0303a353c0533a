.subckt tdc div_clk ref_tdc tdc_en cal_en dco_start_req tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 ring_clk dco_start VDD VSS

* RING MUX AND LINE
xmux div_clk t8 cal_en tdc_en t0 ring_clk VDD VSS tdc_mux
xline t0 t1 t2 t3 t4 t5 t6 t7 t8 VDD VSS tdc_line
ct0 t0 VSS 1f
ct1 t1 VSS 1f
ct2 t2 VSS 1f
ct3 t3 VSS 1f
ct4 t4 VSS 1f
ct5 t5 VSS 1f
ct6 t6 VSS 1f
ct7 t7 VSS 1f
ct8 t8 VSS 1f

* SAMPLING CLOCKS
* Even stages see their two taps cross near VSS, where the input pair is slow, so they run on an earlier clock.
xrep ref_tdc tdc_en cal_en clk_even clk_odd VDD VSS tdc_replica
cclk_even clk_even VSS 3f
cclk_odd clk_odd VSS 3f

* SAMPLING STAGES
* The odd tap of each pair goes high once the rising edge of div_clk has passed, so it drives inp.
xsa0 clk_even t1 t0 s_b0 r_b0 VDD VSS saff
xsa1 clk_odd t1 t2 s_b1 r_b1 VDD VSS saff
xsa2 clk_even t3 t2 s_b2 r_b2 VDD VSS saff
xsa3 clk_odd t3 t4 s_b3 r_b3 VDD VSS saff
xsa4 clk_even t5 t4 s_b4 r_b4 VDD VSS saff
xsa5 clk_odd t5 t6 s_b5 r_b5 VDD VSS saff
xsa6 clk_even t7 t6 s_b6 r_b6 VDD VSS saff
xsa7 clk_odd t7 t8 s_b7 r_b7 VDD VSS saff

* HOLD LATCHES
xsr0 s_b0 r_b0 tdc_q0 q_b0 VDD VSS srlatch
xsr1 s_b1 r_b1 tdc_q1 q_b1 VDD VSS srlatch
xsr2 s_b2 r_b2 tdc_q2 q_b2 VDD VSS srlatch
xsr3 s_b3 r_b3 tdc_q3 q_b3 VDD VSS srlatch
xsr4 s_b4 r_b4 tdc_q4 q_b4 VDD VSS srlatch
xsr5 s_b5 r_b5 tdc_q5 q_b5 VDD VSS srlatch
xsr6 s_b6 r_b6 tdc_q6 q_b6 VDD VSS srlatch
xsr7 s_b7 r_b7 tdc_q7 q_b7 VDD VSS srlatch
cs0 s_b0 VSS 0.5f
cr0 r_b0 VSS 0.5f
cs1 s_b1 VSS 0.5f
cr1 r_b1 VSS 0.5f
cs2 s_b2 VSS 0.5f
cr2 r_b2 VSS 0.5f
cs3 s_b3 VSS 0.5f
cr3 r_b3 VSS 0.5f
cs4 s_b4 VSS 0.5f
cr4 r_b4 VSS 0.5f
cs5 s_b5 VSS 0.5f
cr5 r_b5 VSS 0.5f
cs6 s_b6 VSS 0.5f
cr6 r_b6 VSS 0.5f
cs7 s_b7 VSS 0.5f
cr7 r_b7 VSS 0.5f

* START RETIMER
xstart ref_tdc dco_start_req dco_start VDD VSS start_retimer

.ends
