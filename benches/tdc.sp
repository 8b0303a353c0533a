IGLA TDC bench: ring calibration through the prescaler, then a threshold search on the phase of div_clk against ref_tdc
.include ../spice/tdc.sp
.include ../spice/presc.sp
.param vdd=1.8
.param vdda=1.8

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
* The search rewrites this source before each round, with one phase for every reference cycle.
vdiv div_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xdiv1 div_src VSS VSS VDD VDD div_b sky130_fd_sc_hd__inv_2
xdiv2 div_b VSS VSS VDD VDD div_clk sky130_fd_sc_hd__inv_4
cdiv_clk div_clk VSS 5f  $ wire estimate

* CONTROLS
vcal cal_src 0 pwl(0 0 1n 0 1.1n {vdd})
xcal1 cal_src VSS VSS VDD VDD cal_b sky130_fd_sc_hd__inv_1
xcal2 cal_b VSS VSS VDD VDD cal_en sky130_fd_sc_hd__inv_1
vreq req_src 0 pwl(0 0 25.3n 0 25.4n {vdd} 45.3n {vdd} 45.4n 0)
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
* 8 ps steps are 1/50 of the fastest ring period. Only the nodes that are read are saved, since
* a plot of every node makes each vector look-up of the search slow.
save VDD presc_clk ring_clk dco_start ref_tdc dco_start_req div_clk i(vtdc)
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

* START RETIMER
meas tran start_rise when v(dco_start)=$&mid rise=1
meas tran ref_after_req when v(ref_tdc)=$&mid rise=1 td=25.4n
meas tran req_fall when v(dco_start_req)=$&mid fall=1
meas tran start_fall when v(dco_start)=$&mid fall=1
let start_delay_ns = 1e9*(start_rise - ref_after_req)
let start_clear_ns = 1e9*(start_fall - req_fall)
print start_delay_ns start_clear_ns

* PHASE ORIGIN
* Phase is t(div_clk) - t(ref_tdc), so positive when div_clk lags. Both sources start their edges
* together here, and skew is the source offset that puts the two clock edges together.
meas tran ref_edge when v(ref_tdc)=$&mid rise=3
meas tran div_edge when v(div_clk)=$&mid rise=3
let skew = ref_edge - div_edge

* SEARCH SET-UP
* Each threshold starts in a bracket of 0.27 TDC step on either side of its expected phase, a
* fraction of the ring period taken from the nominal run at tt. Corners and mismatch moved the
* thresholds from there by up to 0.24 step. Every round halves each gap that is still wider
* than the goal (about 1/28 step), so four rounds close a bracket. A bound that no test has
* confirmed can be wrong. A gap that closes on such a bound gets one test on it, and when that
* test puts the threshold beyond it, the gap is opened again by a whole bracket on that side.
* A tran makes a new current plot, so the search state stays in the calibration plot and each
* round's waveforms are read through the name of their own plot.
set state_plot = $curplot
let lead = 4.5*ring_period/18
let lag = 8*ring_period/18
let half = ring_period/80
let goal = ring_period/620
let rounds_max = 10
let expected = vector(8)*0
let expected[0] = 0.25580
let expected[1] = 0.20277
let expected[2] = 0.15111
let expected[3] = 0.11267
let expected[4] = 0.05866
let expected[5] = 0.02044
let expected[6] = -0.03136
let expected[7] = -0.06787
let lower = ring_period*expected - half
let upper = ring_period*expected + half
let lower_seen = vector(8)*0
let upper_seen = vector(8)*0
let lower_tried = vector(8)*0
let upper_tried = vector(8)*0
let lower_bit = vector(8)*0
let first_bit = vector(8)*0
let previous = vector(8)*0
let code = vector(8)*0
let phases = vector(64)*0
alter @vcal[pwl] = [ 0 0 1e-9 0 ]
alter @vreq[pwl] = [ 0 0 1e-9 0 ]
* Tight tolerances keep the numerical timing error of the sampling stages and of the edges below 0.1 ps.
option reltol=1e-4 trtol=1
save ref_tdc div_clk tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 i(vtdc)
set wr_singlescale
set wr_vecnames

* SIDES
* The leading side runs always. With tdc_lagging set, the search runs again from the lagging
* side, for the second value of every threshold (see "TDC: thresholds that depend on the
* previous code").
let sides = 1
if $?tdc_lagging
  let sides = 2
end
let direction = 1
let first_phase = -lead

let side = 0
while side lt sides
  let round = 0
  let search_cycles = 0
  while round lt rounds_max

    * TEST PHASES
    * Every round starts far from the thresholds on its own side, which also settles the
    * sampling path and gives the value of each bit on that side. Thresholds that share a gap
    * get evenly spaced points in it.
    let phases[0] = first_phase
    let count = 1
    let k = 0
    while k lt 8
      let shared = 1
      while k + shared lt 8
        if lower[k + shared] ne lower[k] or upper[k + shared] ne upper[k]
          break
        end
        let shared = shared + 1
      end
      if upper[k] - lower[k] le goal
        let j = k
        while j lt k + shared
          if upper_seen[j] eq 0
            if upper_tried[j] eq 0
              let phases[count] = upper[j]
              let count = count + 1
              let upper_tried[j] = 1
            else
              let upper[j] = lower[j] + 2*half
              let upper_tried[j] = 0
            end
          else
            if lower_seen[j] eq 0
              if lower_tried[j] eq 0
                let phases[count] = lower[j]
                let count = count + 1
                let lower_tried[j] = 1
              else
                let lower[j] = upper[j] - 2*half
                let lower_tried[j] = 0
              end
            end
          end
          let j = j + 1
        end
      end
      if upper[k] - lower[k] gt goal
        let point = 1
        while point le shared
          let phases[count] = lower[k] + (upper[k] - lower[k])*point/(shared + 1)
          let count = count + 1
          let point = point + 1
        end
      end
      let k = k + shared
    end
    if count lt 2
      break
    end

    * The code depends on the decision of the cycle before, so the tests run away from the first
    * cycle, and a threshold is always approached with its own bit still at the value of that side.
    let i = 2
    while i lt count
      let value = phases[i]
      let j = i - 1
      while j ge 1
        if direction*phases[j] le direction*value
          break
        end
        let phases[j + 1] = phases[j]
        let j = j - 1
      end
      let phases[j + 1] = value
      let i = i + 1
    end

    * DIVIDED CLOCK FOR THE ROUND
    * div_clk stays high for 5.2 ns, the shortest high time of the divider between N = 6 and 10
    * (52 % at N = 8), so its falling edge runs down the line just after the stages precharge.
    let wave = vector(8*count + 2)*0
    let cycle = 0
    while cycle lt count
      let start = 1n + 10n*cycle + skew + phases[cycle]
      let wave[8*cycle + 2] = start
      let wave[8*cycle + 4] = start + 100p
      let wave[8*cycle + 5] = vsup
      let wave[8*cycle + 6] = start + 5.2n
      let wave[8*cycle + 7] = vsup
      let wave[8*cycle + 8] = start + 5.3n
      let cycle = cycle + 1
    end
    alter @vdiv[pwl] = wave
    let stop = 10n*count - 0.2n
    if direction gt 0
      set round_file = tdc_round_{$&round}.txt
    else
      set round_file = tdc_lag_round_{$&round}.txt
    end
    tran 200p $&stop 0 1n
    set round_plot = $curplot
    wrdata $round_file v(ref_tdc) v(div_clk) v(tdc_q0) v(tdc_q1) v(tdc_q2) v(tdc_q3) v(tdc_q4) v(tdc_q5) v(tdc_q6) v(tdc_q7)

    * GAPS
    setplot $state_plot
    * Bits are read 8.2 ns after the reference edge, from the latches that hold them until the next
    * edge. A test counts for a threshold only when the cycle before it left that bit at the
    * value of the round's first cycle.
    let cycle = 0
    while cycle lt count
      let sample = mean({$round_plot}.time lt (9.5n + 10n*cycle))*length({$round_plot}.time)
      let k = 0
      while k lt 8
        set bit_vector = {$round_plot}.tdc_q{$&k}
        let bit = {$bit_vector}[sample] gt mid
        if cycle eq 0 and round eq 0
          let first_bit[k] = bit
          if direction gt 0
            let lower_bit[k] = bit
          end
        end
        if cycle gt 0 and previous[k] eq first_bit[k] and phases[cycle] ge lower[k] and phases[cycle] le upper[k]
          if bit eq lower_bit[k]
            let lower[k] = phases[cycle]
            let lower_seen[k] = 1
          else
            let upper[k] = phases[cycle]
            let upper_seen[k] = 1
          end
        end
        let code[k] = bit
        let k = k + 1
      end
      let previous = code
      let cycle = cycle + 1
    end

    let search_cycles = search_cycles + count
    let round = round + 1
  end

  * SEARCH FIGURES
  if direction gt 0
    let search_rounds = round
    print search_rounds search_cycles
    set stop_time = $&stop
    setplot $round_plot
    meas tran search_current avg i(vtdc) from=0 to=$stop_time
    let tdc_current_ua = -1e6*search_current
    print tdc_current_ua
  else
    let lag_rounds = round
    let lag_cycles = search_cycles
    print lag_rounds lag_cycles
  end

  * LAGGING SIDE
  * Each lagging threshold starts in a bracket of the same width, centred on the leading
  * threshold just found, since it differs from that by the hysteresis alone. The first cycle
  * lies about 4 ring stages behind threshold 0, where the leading one lies 3 ahead of threshold 7.
  setplot $state_plot
  let centre = (lower + upper)/2
  let lower = centre - half
  let upper = centre + half
  let lower_seen = vector(8)*0
  let upper_seen = vector(8)*0
  let lower_tried = vector(8)*0
  let upper_tried = vector(8)*0
  let direction = -1
  let first_phase = lag
  let side = side + 1
end
.endc
.end
