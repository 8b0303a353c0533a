IGLA behavioural loop around the control RTL

* LOOP PARAMETERS
.param f_ref=100e6 ndiv=10
.param f0=1e9 fine0=1024.3 kdco=120e3
.param tau=25p
.param div_first=1 t_dco_start=10p t_div=10p
.param fine_preset=1030 band_preset=8 bias_wait=8
* The counts that the ring and the DCO give, ring period in TDC steps from the tdc bench.
* The RTL computes Kp from them.
.param ring_steps=21.9
.param c_ring={floor(256/(32*ring_steps*tau*f_ref)+0.5)}
.param c_low={floor(256*(f0+kdco*(256-fine0))/(ndiv*f_ref)+0.5)}
.param c_high={floor(256*(f0+kdco*(1792-fine0))/(ndiv*f_ref)+0.5)}
.param t_ref0=5n t_reset=22n n_step=200 n_stop=265 settle_band=0.75
.param t_step={t_ref0+(n_step+0.75)/f_ref} t_stop={t_ref0+n_stop/f_ref}

* REFERENCE
* The edges are 1 ps long so that every bridge crossing falls on the source's own
* breakpoint, which keeps the time step out of the reference phase.
vref_early ref_early 0 pulse(0 {vdd} {t_ref0} 1p 1p {0.5/f_ref-1p} {1/f_ref})
vref_late ref_late 0 pulse(0 {vdd} {t_ref0+2*tau} 1p 1p {0.5/f_ref-1p} {1/f_ref})
* Phase step of 2 tau, switched while both sources are low.
bref ref_a 0 v = time < {t_step} ? v(ref_early) : v(ref_late)
vrst rst_a 0 pwl(0 0 {t_reset} 0 {t_reset+1p} {vdd})
* The counts come from the register writes, so the prescaler stays idle.
vpresc presc_a 0 0
aref_in [ref_a rst_a presc_a] [ref rst_n presc_clk] to_logic

* CONTROL RTL
acosim [ref rst_n q7 q6 q5 q4 q3 q2 q1 q0 div_clk presc_clk]
+ [fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b
+  seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16
+  seg17 seg18 seg19 seg20 seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31
+  seg1_b seg2_b seg3_b seg4_b seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b
+  seg17_b seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b seg30_b seg31_b
+  band3 band2 band1 band0 div_n3 div_n2 div_n1 div_n0
+  div_rst dco_start_req dco_en tdc_en bias_en cal_en out_en lock lock_lost
+  err_search err_cal] igla_ctrl
.model igla_ctrl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/igla_cosim.vvp"]
* The configuration reaches the RTL as register writes in igla_settings.txt, which the
* .control block writes before the run. CTRL goes ahead of BIAS_WAIT, so BIAS ends on
* the last write with every override in place.
.csparam fine_code={fine_preset} band_code={band_preset} div_code={ndiv} wait_code={bias_wait}
.csparam ring_code={c_ring} low_code={c_low} high_code={c_high}
.csparam t_reset={t_reset}
.csparam f_ref={f_ref} ndiv={ndiv} t_ref0={t_ref0} t_step={t_step} t_stop={t_stop}
.csparam tau={tau} settle_band={settle_band}

* START RETIMER
astart dco_start_req ref null null dco_start null start_flop
.model start_flop d_dff clk_delay={t_dco_start} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* DCO
* The fine code is the six binary lines plus 64 for every segment line that is high.
afine [fine0 fine1 fine2 fine3 fine4 fine5 dco_start] [fa0 fa1 fa2 fa3 fa4 fa5 start_a] to_unit
asegments [seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16
+ seg17 seg18 seg19 seg20 seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31]
+ [sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16
+ sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31] to_unit
bfine fine_a 0 v = v(fa0) + 2*v(fa1) + 4*v(fa2) + 8*v(fa3) + 16*v(fa4) + 32*v(fa5)
+ + 64*(v(sa1) + v(sa2) + v(sa3) + v(sa4) + v(sa5) + v(sa6) + v(sa7) + v(sa8)
+ + v(sa9) + v(sa10) + v(sa11) + v(sa12) + v(sa13) + v(sa14) + v(sa15) + v(sa16)
+ + v(sa17) + v(sa18) + v(sa19) + v(sa20) + v(sa21) + v(sa22) + v(sa23) + v(sa24)
+ + v(sa25) + v(sa26) + v(sa27) + v(sa28) + v(sa29) + v(sa30) + v(sa31))
* The oscillator idles at 1 Hz until dco_start. With init_phase=0 it then starts on
* a rising edge, and other phases can leave its output stuck high.
bcontrol control 0 v = v(start_a) > 0.5 ? v(fine_a) : -1
adco control dco_clk dco
.model dco d_osc cntl_array=[-1 0 2047]
+ freq_array=[1 {f0-kdco*fine0} {f0+kdco*(2047-fine0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* DIVIDER
adiv dco_clk div_clk divider
* The first output edge comes on input edge div_first, as the transistor divider's does.
.model divider d_fdiv div_factor={ndiv} high_cycles={ndiv/2} i_count={ndiv-div_first+1}
+ rise_delay={t_div} fall_delay={t_div}

* TDC
* Tap k carries div_clk delayed by (k + 1/2) tau and the flops see the reference
* four stages late, so the code is 4 at zero phase error.
ahalf div_clk tap0 half_stage
atap1 tap0 tap1 stage
atap2 tap1 tap2 stage
atap3 tap2 tap3 stage
atap4 tap3 tap4 stage
atap5 tap4 tap5 stage
atap6 tap5 tap6 stage
atap7 tap6 tap7 stage
areplica1 ref replica1 stage
areplica2 replica1 replica2 stage
areplica3 replica2 replica3 stage
areplica4 replica3 ref_tdc stage
asample0 tap0 ref_tdc null null q0 null flop
asample1 tap1 ref_tdc null null q1 null flop
asample2 tap2 ref_tdc null null q2 null flop
asample3 tap3 ref_tdc null null q3 null flop
asample4 tap4 ref_tdc null null q4 null flop
asample5 tap5 ref_tdc null null q5 null flop
asample6 tap6 ref_tdc null null q6 null flop
asample7 tap7 ref_tdc null null q7 null flop
.model stage d_buffer rise_delay={tau} fall_delay={tau}
.model half_stage d_buffer rise_delay={tau/2} fall_delay={tau/2}

* PROBES
aprobe [ref div_clk lock lock_lost dco_start_req] [ref_m div_m lock_a lost_a request_a] to_unit

* BRIDGES AND FLOPS
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

.option method=trap
.tran 20p {t_stop} 0 20p

.control
set num_threads=1
* DIV_N, BAND_OVR, FINE_OVR, CAL_COUNT, GAIN_LOW, GAIN_HIGH, CTRL, BIAS_WAIT
echo write 1 $&div_code > igla_settings.txt
echo write 2 $&band_code >> igla_settings.txt
echo write 3 $&fine_code >> igla_settings.txt
echo write 7 $&ring_code >> igla_settings.txt
echo write 8 $&low_code >> igla_settings.txt
echo write 9 $&high_code >> igla_settings.txt
echo write 0 0x1d >> igla_settings.txt
echo write 11 $&wait_code >> igla_settings.txt
run

* START REQUEST
* Reference edges from the reset release to the one that raised dco_start_req
meas tran t_request when v(request_a)=0.5 rise=1 > /dev/null
let request_edge = floor((t_request - t_ref0)*f_ref + 1e-3) - floor((t_reset - t_ref0)*f_ref)
print request_edge

* PHASE ERROR PER REFERENCE CYCLE
* Positive when the feedback edge lags the reference edge, the opposite sign of the
* TDC error. The error is measured as a difference because an absolute time keeps
* only 7 digits. Measures are sent to /dev/null so that the log carries figures only.
meas tran t_div1 when v(div_m)=0.5 rise=1 > /dev/null
let first = floor((t_div1 - t_ref0)*f_ref + 0.5)
let cycles = floor((t_stop - t_div1)*f_ref) - 1
let pe = vector(cycles)
let t_ref = vector(cycles)
let j = 0
while j < cycles
  let ref_rise = first + j + 1
  let div_rise = j + 1
  meas tran t_r when v(ref_m)=0.5 rise=$&ref_rise > /dev/null
  meas tran t_e trig v(ref_m) val=0.5 rise=$&ref_rise targ v(div_m) val=0.5 rise=$&div_rise > /dev/null
  let pe[j] = t_e
  let t_ref[j] = t_r
  let j = j + 1
end

* LOCK
meas tran t_start when v(start_a)=0.5 rise=1 > /dev/null
meas tran lock_high max v(lock_a) > /dev/null
meas tran lost_high max v(lost_a) > /dev/null
let locked = 0
if lock_high > 0.5
  meas tran t_lock when v(lock_a)=0.5 rise=1 > /dev/null
  let lock_cycle = floor((t_lock - t_start)*f_ref + 0.5)
  let t_after = t_lock + 1n
  meas tran lock_low min v(lock_a) from=$&t_after to=$&t_stop > /dev/null
  if lock_low > 0.5 & lost_high < 0.5
    let locked = 1
  end
  print lock_cycle
end
echo lock = $&locked

* STEP RESPONSE
* Settled once the error stays inside the dead zone of the TDC with some room for
* the limit cycle.
let settle_limit = settle_band*tau
let step_edge = -1
let last_out = -1
let j = 0
while j < cycles
  if t_ref[j] > t_step
    if step_edge < 0
      let step_edge = j
    end
    if abs(pe[j]) > settle_limit
      let last_out = j
    end
  end
  let j = j + 1
end
if last_out < cycles - 1
  let settle_ns = 0
  if last_out >= 0
    let settle_ns = (t_ref[last_out + 1] - t_ref[step_edge])*1e9
  end
  print settle_ns
else
  echo the phase error did not settle after the step
end

* END OF RUN
let phase_error_ps = mean(pe[cycles - 10, cycles - 1])*1e12
let last_rise = cycles
let span_rise = cycles - 10
meas tran t_span trig v(div_m) val=0.5 rise=$&span_rise targ v(div_m) val=0.5 rise=$&last_rise > /dev/null
let f_out_mhz = 10*ndiv/t_span/1e6
meas tran fine_final find v(fine_a) at=$&t_stop > /dev/null
print phase_error_ps
print fine_final
print f_out_mhz
.endc
.end
