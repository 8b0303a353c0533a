IGLA divider at the DCO top frequency: N = 6, 8 and 10 at ftop
.include ../spice/div.sp
.param vdd=1.8
.param ftop=1.5e9
.param fin={ftop}
.param nsel=10
.param tstart=3n
.csparam ftop_hz={ftop}

* SUPPLIES
vvdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vload VLOAD 0 {vdd}
vvss VSS 0 0

* DCO CLOCK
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
xline div_clk VSS VSS VLOAD VLOAD line_in sky130_fd_sc_hd__inv_2
cline div_clk VSS 10f  $ wire estimate
xline2 line_in VSS VSS VLOAD VLOAD line_out sky130_fd_sc_hd__inv_2

.option method=trap
.control
set num_threads=1
let duty_min = 100
let duty_max = 0
let ratio_error = 0
let tclk = 1/ftop_hz
let tstep = tclk/50

foreach n 6 8 10
  alterparam nsel = $n
  reset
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
  let duty_min = min(duty_min, duty)
  let duty_max = max(duty_max, duty)
  let ratio_error = max(ratio_error, abs(ratio - $n))

  * FIRST EDGE
  meas tran t_first when v(div_clk)=$&mid rise=1
  meas tran t_in_n when v(dco_clk)=$&mid rise=$n
  let latency = t_first - t_in_n

  let div_top_ratio_n{$n} = ratio
  let div_top_latency_n{$n}_ns = latency*1e9
  print div_top_ratio_n{$n} div_top_latency_n{$n}_ns
end

let div_top_mhz = ftop_hz/1e6
let div_top_ratio_error = ratio_error
let div_top_duty_min_pct = duty_min
let div_top_duty_max_pct = duty_max
print div_top_mhz div_top_ratio_error div_top_duty_min_pct div_top_duty_max_pct
.endc
.end
