.subckt tdc div_clk ref_tdc tdc_en cal_en dco_start_req tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 ring_clk dco_start VDD VSS

* CORE
* Line, ring mux, sampling stages and the last clock drivers, drawn as one cell.
xrep ref_tdc tdc_en cal_en ck VDD VSS tdc_replica
cck ck VSS 2f  $ wire estimate
xcore div_clk cal_en tdc_en ck ring_clk
+ s_b0 r_b0 s_b1 r_b1 s_b2 r_b2 s_b3 r_b3 s_b4 r_b4 s_b5 r_b5 s_b6 r_b6 s_b7 r_b7 VDD VSS tdc_core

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
