IGLA divider bench: N = 6, 8 and 10 at 1.0 and 1.5 GHz, reset release and supply current
.include ../spice/div.sp
.param vdd=1.8
.param fin=1e9
.param nsel=10
.param tstart=3n

* SUPPLIES
* Drivers and loads have their own supplies so that VDD carries the divider alone.
vvdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vload VLOAD 0 {vdd}
vvss VSS 0 0

* DCO CLOCK
* The clock stays low until tstart, one nanosecond after div_rst falls, as it does behind a stopped DCO.
vclk clk_src 0 pulse(0 {vdd} {tstart} 50p 50p {0.5/fin-50p} {1/fin})
xclk1 clk_src VSS VSS VDRV VDRV clk_mid sky130_fd_sc_hd__inv_4
xclk2 clk_mid VSS VSS VDRV VDRV dco_clk sky130_fd_sc_hd__inv_4

* RESET AND DIVISION RATIO
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
xrst1 rst_src VSS VSS VDRV VDRV rst_mid sky130_fd_sc_hd__inv_1
xrst2 rst_mid VSS VSS VDRV VDRV div_rst_b sky130_fd_sc_hd__inv_1
xrst3 div_rst_b VSS VSS VDRV VDRV div_rst sky130_fd_sc_hd__inv_1
vn0 div_n0 0 {vdd*(nsel-2*floor(nsel/2))}
vn1 div_n1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
vn2 div_n2 0 {vdd*(floor(nsel/4)-2*floor(nsel/8))}
vn3 div_n3 0 {vdd*floor(nsel/8)}

* DEVICE UNDER TEST
xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD VSS div

* LOAD
* TDC line input until the TDC cells exist
xline div_clk VSS VSS VLOAD VLOAD line_in sky130_fd_sc_hd__inv_2
cline div_clk VSS 10f  $ wire estimate
xline2 line_in VSS VSS VLOAD VLOAD line_out sky130_fd_sc_hd__inv_2

.option method=trap
.control
set num_threads=1
let duty_min = 100
let duty_max = 0
let early_max = 0
let first_time = vector(6)
let period = vector(6)

foreach freq 1000 1500
  foreach n 6 8 10
    let fval = $freq*1e6
    alterparam fin = $&fval
    alterparam nsel = $n
    reset
    let tclk = 1e-6/$freq
    let tstep = tclk/50
    let tstop = 3e-9 + (8 + 6*$n)*tclk
    tran $&tstep $&tstop 0 $&tstep

    meas tran vsup find v(VDD) at=1n
    let mid = 0.5*vsup

    * RATIO AND DUTY
    meas tran t_rise2 when v(div_clk)=$&mid rise=2
    meas tran t_rise6 when v(div_clk)=$&mid rise=6
    meas tran t_fall2 when v(div_clk)=$&mid fall=2
    meas tran t_in2 when v(dco_clk)=$&mid rise=2
    meas tran t_in22 when v(dco_clk)=$&mid rise=22
    let ratio = (t_rise6 - t_rise2)/4/((t_in22 - t_in2)/20)
    let duty = (t_fall2 - t_rise2)/((t_rise6 - t_rise2)/4)*100
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end

    * RESET RELEASE
    meas tran t_release when v(div_rst)=$&mid fall=1
    meas tran t_first when v(div_clk)=$&mid rise=1
    meas tran t_in1 when v(dco_clk)=$&mid rise=1
    let release_ns = (t_first - t_release)*1e9

    * The chain starts with a pulse at release, which only the output gate keeps off div_clk.
    let t_early = t_first - tclk/4
    meas tran v_early max v(div_clk) from=0.1n to=$&t_early
    if v_early > early_max
      let early_max = v_early
    end

    let idx = ($n - 6)/2
    if $freq = 1500
      let idx = idx + 3
    end
    let first_time[idx] = t_first - t_in1
    let period[idx] = tclk

    if $freq = 1000
      let div_ratio_n{$n} = ratio
      let div_duty_n{$n}_pct = duty
      let div_release_n{$n}_ns = release_ns
      print div_ratio_n{$n} div_duty_n{$n}_pct div_release_n{$n}_ns
    else
      let div_ratio_n{$n}_1500mhz = ratio
      let div_duty_n{$n}_1500mhz_pct = duty
      print div_ratio_n{$n}_1500mhz div_duty_n{$n}_1500mhz_pct
    end

    * SUPPLY CURRENT
    if $n = 10
      if $freq = 1000
        meas tran ivdd avg i(vvdd) from=$&t_rise2 to=$&t_rise6
        meas tran ireset avg i(vvdd) from=0.5n to=1.9n
        let div_idd_ua = -ivdd*1e6
        let div_power_uw = -ivdd*vsup*1e6
        let div_idd_reset_na = -ireset*1e9
        print div_idd_ua div_power_uw div_idd_reset_na
      end
    end
  end
end

* FIRST EDGE AFTER RELEASE
* The first div_clk edge comes (k - 1) input periods plus a fixed latency after the first dco_clk edge,
* and the latency can exceed a period, so k is solved from the two input frequencies.
foreach n 6 8 10
  let i = ($n - 6)/2
  let j = i + 3
  let div_first_edge_n{$n} = floor(1.5 + (first_time[i] - first_time[j])/(period[i] - period[j]))
  let div_latency_n{$n}_ns = (first_time[i] - (div_first_edge_n{$n} - 1)*period[i])*1e9
  print div_first_edge_n{$n} div_latency_n{$n}_ns
end

let div_duty_min_pct = duty_min
let div_duty_max_pct = duty_max
let div_clk_early_max_mv = early_max*1e3
print div_duty_min_pct div_duty_max_pct div_clk_early_max_mv
.endc
.end
