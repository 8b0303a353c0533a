IGLA TDC bench: ring calibration through the prescaler, then a slow phase sweep of div_clk against ref_tdc
.include ../spice/tdc.sp
.include ../spice/presc.sp
.param vdd=1.8
.param vdda=1.8
.param cal_level={vdd}
.param div_delay=1n
.param div_period=10n

* SUPPLIES
* The TDC has its own source so that its current is measured alone.
vvdd VDD 0 {vdd}
vtdc VDDT 0 {vdd}
vvss VSS 0 0

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rref ref_src REF_IN 100
xrefbuf REF_IN VDD ref_clk ref_tdc VDD VSS refbuf
xrefload ref_clk VSS VSS VDD VDD ref_clk_buf sky130_fd_sc_hd__clkbuf_4
cref_clk ref_clk VSS 20f  $ wire estimate
cref_tdc ref_tdc VSS 8f  $ wire estimate

* DIVIDED CLOCK
* The period is a few ps longer than the reference, so the phase walks through every threshold.
vdiv div_src 0 pulse(0 {vdd} {div_delay} 100p 100p 4.5n {div_period})
xdiv1 div_src VSS VSS VDD VDD div_b sky130_fd_sc_hd__inv_2
xdiv2 div_b VSS VSS VDD VDD div_clk sky130_fd_sc_hd__inv_4
cdiv_clk div_clk VSS 5f  $ wire estimate

* CONTROLS
vcal cal_src 0 pwl(0 0 1n 0 1.1n {cal_level})
xcal1 cal_src VSS VSS VDD VDD cal_b sky130_fd_sc_hd__inv_1
xcal2 cal_b VSS VSS VDD VDD cal_en sky130_fd_sc_hd__inv_1
vreq req_src 0 pwl(0 0 35.3n 0 35.4n {vdd} 75.3n {vdd} 75.4n 0)
xreq1 req_src VSS VSS VDD VDD req_b sky130_fd_sc_hd__inv_1
xreq2 req_b VSS VSS VDD VDD dco_start_req sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xtdc div_clk ref_tdc VDDT cal_en dco_start_req
+ tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7
+ ring_clk dco_start VDDT VSS tdc

* LOADS
* A kit inverter stands in for the capture flip-flop of each code bit and for the DCO start input.
xpresc ring_clk cal_en presc_clk VDD VSS presc
cring_clk ring_clk VSS 5f  $ wire estimate
xcount presc_clk VSS VSS VDD VDD count_clk sky130_fd_sc_hd__clkbuf_1
xq0 tdc_q0 VSS VSS VDD VDD q0_load sky130_fd_sc_hd__inv_1
xq1 tdc_q1 VSS VSS VDD VDD q1_load sky130_fd_sc_hd__inv_1
xq2 tdc_q2 VSS VSS VDD VDD q2_load sky130_fd_sc_hd__inv_1
xq3 tdc_q3 VSS VSS VDD VDD q3_load sky130_fd_sc_hd__inv_1
xq4 tdc_q4 VSS VSS VDD VDD q4_load sky130_fd_sc_hd__inv_1
xq5 tdc_q5 VSS VSS VDD VDD q5_load sky130_fd_sc_hd__inv_1
xq6 tdc_q6 VSS VSS VDD VDD q6_load sky130_fd_sc_hd__inv_1
xq7 tdc_q7 VSS VSS VDD VDD q7_load sky130_fd_sc_hd__inv_1
xstartload dco_start VSS VSS VDD VDD start_load sky130_fd_sc_hd__inv_1

.option method=trap
.control
set num_threads=1

* CALIBRATION
* 8 ps steps are 1/50 of the fastest ring period.
tran 8p 60n 0 8p
meas tran vsup find v(VDD) at=0.5n
let mid = 0.5*vsup
* The first prescaler edge comes from the power-up state of the toggles and is skipped.
meas tran presc_a when v(presc_clk)=$&mid rise=2
meas tran presc_b when v(presc_clk)=$&mid rise=3
meas tran ring_a when v(ring_clk)=$&mid rise=1 td=$&presc_a
meas tran ring_b when v(ring_clk)=$&mid rise=31 td=$&presc_a
let ring_period = (ring_b - ring_a)/30
let presc_period = presc_b - presc_a
let ring_mhz = 1e-6/ring_period
let presc_mhz = 1e-6/presc_period
let presc_ratio = presc_period/ring_period
let tau_ps = 1e12*ring_period/18
meas tran cal_current avg i(vtdc) from=10n to=60n
let cal_current_ua = -1e6*cal_current
print ring_mhz presc_mhz presc_ratio tau_ps cal_current_ua

* PHASE ALIGNMENT
* The sweep starts with div_clk 4.5 ring steps ahead of ref_tdc and ends as far behind, in 120 cycles.
meas tran ref_edge when v(ref_tdc)=$&mid rise=3
meas tran div_edge when v(div_clk)=$&mid rise=3
let lead = 4.5*ring_period/18
let phase_step = 2*lead/120
let sweep_delay = 1e-9 + ref_edge - div_edge - lead
let sweep_period = 10e-9 + phase_step
set step_value = $&phase_step

* PHASE SWEEP
alterparam cal_level = 0
alterparam div_delay = $&sweep_delay
alterparam div_period = $&sweep_period
reset

* Tight tolerances keep the numerical timing error of the sampling stages and of the edges below 0.1 ps.
option reltol=1e-4 trtol=1
tran 200p 1.22u 0 200p
set wr_singlescale
set wr_vecnames
wrdata tdc_sweep.txt v(ref_tdc) v(div_clk) v(tdc_q0) v(tdc_q1) v(tdc_q2) v(tdc_q3) v(tdc_q4) v(tdc_q5) v(tdc_q6) v(tdc_q7)
meas tran vsup_sweep find v(VDD) at=0.5n
let mid = 0.5*vsup_sweep

meas tran sweep_current avg i(vtdc) from=100n to=1.2u
let tdc_current_ua = -1e6*sweep_current
print tdc_current_ua

* START RETIMER
meas tran start_rise when v(dco_start)=$&mid rise=1
meas tran ref_after_req when v(ref_tdc)=$&mid rise=5
meas tran req_fall when v(dco_start_req)=$&mid fall=1
meas tran start_fall when v(dco_start)=$&mid fall=1
let start_delay_ns = 1e9*(start_rise - ref_after_req)
let start_clear_ns = 1e9*(start_fall - req_fall)
print start_delay_ns start_clear_ns

* PHASE OF THE END THRESHOLDS
* First sample phase, positive when div_clk leads.
meas tran first_ref when v(ref_tdc)=$&mid rise=1
meas tran first_div when v(div_clk)=$&mid rise=1
let first_phase = first_ref - first_div

* The bits fall one by one as div_clk slips behind, and each fall is timed from the reference edge before it.
meas tran fall_q0 when v(tdc_q0)=$&mid fall=1
meas tran fall_q7 when v(tdc_q7)=$&mid fall=1
let cycle_q0 = floor((fall_q0 - first_ref)/10n)
let cycle_q7 = floor((fall_q7 - first_ref)/10n)
let phase_q0_ps = 1e12*(first_phase - (cycle_q0 - 0.5)*$step_value)
let phase_q7_ps = 1e12*(first_phase - (cycle_q7 - 0.5)*$step_value)
let clk_to_q0_ns = 1e9*(fall_q0 - first_ref - cycle_q0*10n)
let clk_to_q7_ns = 1e9*(fall_q7 - first_ref - cycle_q7*10n)
print phase_q0_ps phase_q7_ps clk_to_q0_ns clk_to_q7_ns
.endc
.end
