IGLA DCO bench: 16 bands at fine 0 and 2047, gain near 1.0 GHz and held-code drift from -40 to 105 C
.param vdd=1.8
.param vdda=1.8

.include ../spice/dco.sp
.include ../spice/div.sp

* SUPPLIES
* The DCO takes both supplies through zero-volt sources so that its own current is measured.
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vdrive VDRV 0 {vdd}
vvss VSS 0 0
vsense_a VDDA vdda_dco 0
vsense_d VDD vdd_dco 0

* BIAS AND DIE TEMPERATURE
vbias_en bias_en 0 {vdd}
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate
btemp die_temp 0 v=temper  $ reads back the simulation temperature

* START
vstart start_src 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
xstart1 start_src VSS VSS VDRV VDRV start_mid sky130_fd_sc_hd__inv_1
xstart2 start_mid VSS VSS VDRV VDRV dco_start sky130_fd_sc_hd__inv_2
cw_start dco_start VSS 5f  $ wire estimate

* CODES
vdco_en dco_en 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfineb0 fine0_b 0 {vdd}
vfineb1 fine1_b 0 {vdd}
vfineb2 fine2_b 0 {vdd}
vfineb3 fine3_b 0 {vdd}
vfineb4 fine4_b 0 {vdd}
vfineb5 fine5_b 0 {vdd}
vseg1 seg1 0 0
vseg2 seg2 0 0
vseg3 seg3 0 0
vseg4 seg4 0 0
vseg5 seg5 0 0
vseg6 seg6 0 0
vseg7 seg7 0 0
vseg8 seg8 0 0
vseg9 seg9 0 0
vseg10 seg10 0 0
vseg11 seg11 0 0
vseg12 seg12 0 0
vseg13 seg13 0 0
vseg14 seg14 0 0
vseg15 seg15 0 0
vseg16 seg16 0 0
vseg17 seg17 0 0
vseg18 seg18 0 0
vseg19 seg19 0 0
vseg20 seg20 0 0
vseg21 seg21 0 0
vseg22 seg22 0 0
vseg23 seg23 0 0
vseg24 seg24 0 0
vseg25 seg25 0 0
vseg26 seg26 0 0
vseg27 seg27 0 0
vseg28 seg28 0 0
vseg29 seg29 0 0
vseg30 seg30 0 0
vseg31 seg31 0 0
vsegb1 seg1_b 0 {vdd}
vsegb2 seg2_b 0 {vdd}
vsegb3 seg3_b 0 {vdd}
vsegb4 seg4_b 0 {vdd}
vsegb5 seg5_b 0 {vdd}
vsegb6 seg6_b 0 {vdd}
vsegb7 seg7_b 0 {vdd}
vsegb8 seg8_b 0 {vdd}
vsegb9 seg9_b 0 {vdd}
vsegb10 seg10_b 0 {vdd}
vsegb11 seg11_b 0 {vdd}
vsegb12 seg12_b 0 {vdd}
vsegb13 seg13_b 0 {vdd}
vsegb14 seg14_b 0 {vdd}
vsegb15 seg15_b 0 {vdd}
vsegb16 seg16_b 0 {vdd}
vsegb17 seg17_b 0 {vdd}
vsegb18 seg18_b 0 {vdd}
vsegb19 seg19_b 0 {vdd}
vsegb20 seg20_b 0 {vdd}
vsegb21 seg21_b 0 {vdd}
vsegb22 seg22_b 0 {vdd}
vsegb23 seg23_b 0 {vdd}
vsegb24 seg24_b 0 {vdd}
vsegb25 seg25_b 0 {vdd}
vsegb26 seg26_b 0 {vdd}
vsegb27 seg27_b 0 {vdd}
vsegb28 seg28_b 0 {vdd}
vsegb29 seg29_b 0 {vdd}
vsegb30 seg30_b 0 {vdd}
vsegb31 seg31_b 0 {vdd}

* DEVICE UNDER TEST
xdco ibias dco_en dco_start band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b seg1 seg2 seg3
+ seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18 seg19 seg20
+ seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31 seg1_b seg2_b seg3_b seg4_b
+ seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b seg17_b
+ seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b
+ seg30_b seg31_b
+ dco_clk vdda_dco vdd_dco VSS dco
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
shell rm -f dco_freqs.txt dco_drift.txt

op
let supply = v(VDD)
let supply_a = v(VDDA)
let half = supply / 2
let corner_temp = v(die_temp)
set vsup = "$&supply"
set vsup_a = "$&supply_a"
set vhalf = "$&half"
set temp_corner = "$&corner_temp"
destroy all

set start_max = 0
set best_distance = 1e9
set best_band = -1
set best_code = 0
set f_zero = 0

* The first band starts from a short step and a long run, since no period is known yet.
* Every later run takes its step from the previous band's period at the same code, which
* is shorter, so each run has at least 50 steps a cycle. A run ends soon after edge 7,
* since dco_start rises near 1.1 ns and the first edge follows within 0.9 ns and a period.
* The next band runs up to 15 % slower at the same code. Mid-scale runs no slower than
* the mean period of the band's ends, and up to 10 % slower at another temperature.
* From the third band on, edge 7 is expected from the bands before (the change from band
* to band shrinks, so this errs late) and the run ends 3 % after it.
set period_0 = 0.4e-9
set period_2047 = 0.4e-9
set reach_0 = 1.3e-9
set reach_2047 = 1.3e-9
set edge7_0 = 0
set edge7_0_before = 0
set edge7_2047 = 0
set edge7_0_now = 0

let b = 0
while b < 16
  let bits = b
  alter vband0 dc = (bits % 2) * $vsup
  alter vband1 dc = (floor(bits / 2) % 2) * $vsup
  alter vband2 dc = (floor(bits / 4) % 2) * $vsup
  alter vband3 dc = (floor(bits / 8) % 2) * $vsup

  foreach code 0 2047
    let bits = $code
    let k = 0
    let weight = 1
    while k < 6
      set bit = "$&k"
      let level = floor(bits / weight) % 2
      alter vfine$bit dc = level * $vsup
      alter vfineb$bit dc = (1 - level) * $vsup
      let weight = weight * 2
      let k = k + 1
    end
    let k = 1
    while k < 32
      set bit = "$&k"
      let level = floor(bits / 64) >= k
      alter vseg$bit dc = level * $vsup
      alter vsegb$bit dc = (1 - level) * $vsup
      let k = k + 1
    end

    * FOUR PERIODS AFTER THE SECOND RISING EDGE
    if $code = 0
      let step = $period_0 / 50
    else
      let step = $period_2047 / 50
    end
    if $code = 0
      if b < 2
        let stop = 2e-9 + 7 * 1.2 * $reach_0
      else
        let stop = 1.03 * $edge7_0 * $edge7_0 / $edge7_0_before
      end
    else
      if b < 2
        let stop = 2e-9 + 7 * 1.2 * $reach_2047
      else
        let stop = 1.03 * $edge7_2047 * $edge7_0_now / $edge7_0
      end
    end
    tran $&step $&stop 0 $&step

    * A failed meas keeps the value it had, so each one starts from zero and is checked
    let start_delay = 0
    let t_first = 0
    let t_last = 0
    meas tran start_delay trig v(dco_start) val=$vhalf rise=1 targ v(dco_clk) val=$vhalf rise=1
    meas tran t_first when v(dco_clk)=$vhalf rise=3
    meas tran t_last when v(dco_clk)=$vhalf rise=7
    if start_delay <= 0 | t_first <= 0 | t_last <= t_first
      echo "Error: band $&b fine $code gave no seventh DCO edge"
      quit 1
    end
    meas tran i_dco avg i(vsense_a) from=t_first to=t_last
    let period = (t_last - t_first) / 4
    let f = 1 / period
    let f_mhz = f / 1e6
    let i_ua = i_dco * 1e6
    let band = b
    let fine = $code
    echo "$&band $&fine $&f" >> dco_freqs.txt
    set band_text = "$&band"
    echo "f_b{$band_text}_c{$code}_mhz = $&f_mhz"
    if start_delay > $start_max
      set start_max = "$&start_delay"
    end
    if b = 0
      if $code = 2047
        echo "ivdda_b0_c2047_ua = $&i_ua"
      end
    end

    * Keep the band whose interpolated code for 1.0 GHz lies nearest mid-scale.
    if $code = 0
      set f_zero = "$&f"
      set period_0 = "$&period"
      set reach_0 = "$&period"
      set edge7_0_now = "$&t_last"
      if b = 0
        set reach_2047 = "$&period"
      end
    else
      set period_2047 = "$&period"
      set reach_2047 = "$&period"
      set edge7_2047 = "$&t_last"
      set edge7_0_before = "$edge7_0"
      set edge7_0 = "$edge7_0_now"
      let f_low = $f_zero
      let target = 2047 * (1e9 - f_low) / (f - f_low)
      let distance = abs(target - 1023.5)
      if target >= 0
        if target <= 2047
          if distance < $best_distance
            set best_distance = "$&distance"
            set best_band = "$&band"
            let code_near = floor(target + 0.5)
            set best_code = "$&code_near"
          end
        end
      end
    end
    destroy all
  end

  * HELD-CODE DRIFT
  * Bands 0, 5, 10 and 15 at mid-scale, at -40, 27 and 105 C with the corner's process and supply.
  * A hot or cold ring runs up to 10 % off the corner, so the step keeps that margin.
  if b % 5 = 0
    let bits = 1024
    let k = 0
    let weight = 1
    while k < 6
      set bit = "$&k"
      let level = floor(bits / weight) % 2
      alter vfine$bit dc = level * $vsup
      alter vfineb$bit dc = (1 - level) * $vsup
      let weight = weight * 2
      let k = k + 1
    end
    let k = 1
    while k < 32
      set bit = "$&k"
      let level = floor(bits / 64) >= k
      alter vseg$bit dc = level * $vsup
      alter vsegb$bit dc = (1 - level) * $vsup
      let k = k + 1
    end
    foreach drift_temp -40 27 105
      option temp=$drift_temp
      let step = 0.9 * $period_2047 / 50
      let stop = 2e-9 + 7 * 1.1 * ($period_0 + $period_2047) / 2
      tran $&step $&stop 0 $&step
      let t_first = 0
      let t_last = 0
      meas tran t_first when v(dco_clk)=$vhalf rise=3
      meas tran t_last when v(dco_clk)=$vhalf rise=7
      if t_first <= 0 | t_last <= t_first
        echo "Error: band $&b at $drift_temp C gave no seventh DCO edge"
        quit 1
      end
      let f = 4 / (t_last - t_first)
      let band = b
      echo "$&band 1024 $drift_temp $&f" >> dco_drift.txt
      destroy all
    end
    option temp=$temp_corner
  end
  let b = b + 1
end
let start_delay_ps = $start_max * 1e12
echo "start_delay_ps = $&start_delay_ps"

* GAIN AT 1.0 GHZ
* Two runs 64 tracking steps apart, starting from the interpolated code in the chosen band.
* A corner where no band reaches 1.0 GHz must not pass quietly, so it prints an error.
if $best_band < 0
  echo "Error: no band covers 1.0 GHz"
  quit 1
end
let bits = $best_band
alter vband0 dc = (bits % 2) * $vsup
alter vband1 dc = (floor(bits / 2) % 2) * $vsup
alter vband2 dc = (floor(bits / 4) % 2) * $vsup
alter vband3 dc = (floor(bits / 8) % 2) * $vsup
let band_near = $best_band
echo "band_1ghz = $&band_near"
let step_count = 64
let run_index = 0
while run_index < 2
  let bits = $best_code + run_index * step_count
  let k = 0
  let weight = 1
  while k < 6
    set bit = "$&k"
    let level = floor(bits / weight) % 2
    alter vfine$bit dc = level * $vsup
    alter vfineb$bit dc = (1 - level) * $vsup
    let weight = weight * 2
    let k = k + 1
  end
  let k = 1
  while k < 32
    set bit = "$&k"
    let level = floor(bits / 64) >= k
    alter vseg$bit dc = level * $vsup
    alter vsegb$bit dc = (1 - level) * $vsup
    let k = k + 1
  end
  tran 18p 10.5n 0 18p
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(dco_clk)=$vhalf rise=3
  meas tran t_last when v(dco_clk)=$vhalf rise=7
  if t_first <= 0 | t_last <= t_first
    echo "Error: the gain run at fine $&bits gave no seventh DCO edge"
    quit 1
  end
  meas tran i_dco avg i(vsense_a) from=t_first to=t_last
  meas tran i_dco_d avg i(vsense_d) from=t_first to=t_last
  let f = 4 / (t_last - t_first)
  if run_index = 0
    let code_1ghz = bits
    let f_1ghz_mhz = f / 1e6
    let ivdda_1ghz_ua = i_dco * 1e6
    let power_1ghz_mw = (i_dco * $vsup_a + i_dco_d * $vsup) * 1e3
    echo "code_1ghz = $&code_1ghz"
    echo "f_1ghz_mhz = $&f_1ghz_mhz"
    echo "ivdda_1ghz_ua = $&ivdda_1ghz_ua"
    echo "dco_power_1ghz_mw = $&power_1ghz_mw"
    set f_base = "$&f"
  else
    let kdco_khz_per_lsb = (f - $f_base) / step_count / 1e3
    let kdco_ppm_per_lsb = 1e6 * (f - $f_base) / step_count / $f_base
    echo "kdco_khz_per_lsb = $&kdco_khz_per_lsb"
    echo "kdco_ppm_per_lsb = $&kdco_ppm_per_lsb"
  end
  destroy all
  let run_index = run_index + 1
end
.endc
.end
