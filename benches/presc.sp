IGLA prescaler bench: ring_clk at 2.1 and 3.5 GHz, held by cal_en and then released
.include ../spice/presc.sp
.param vdd=1.8
.param fin=2.1e9
.param tenable=10n

* SUPPLIES
* Drivers and loads have their own supplies so that VDD carries the prescaler alone.
vvdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vload VLOAD 0 {vdd}
vvss VSS 0 0

* RING CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fin-50p} {1/fin})
xclk clk_src VSS VSS VDRV VDRV ring_clk sky130_fd_sc_hd__inv_4

* CALIBRATION ENABLE
ven en_src 0 pwl(0 {vdd} {tenable} {vdd} {tenable+0.1n} 0)
xen1 en_src VSS VSS VDRV VDRV en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDRV VDRV en_b sky130_fd_sc_hd__inv_1
xen3 en_b VSS VSS VDRV VDRV cal_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xpresc ring_clk cal_en presc_clk VDD VSS presc

* LOAD
* counter clock in the logic
xcount presc_clk VSS VSS VLOAD VLOAD count_clk sky130_fd_sc_hd__clkbuf_1
ccount presc_clk VSS 10f  $ wire estimate
xcount2 count_clk VSS VSS VLOAD VLOAD count_out sky130_fd_sc_hd__inv_1

.option method=trap
.control
set num_threads=1

foreach freq 2100 3500
  let fval = $freq*1e6
  alterparam fin = $&fval
  reset
  let tclk = 1e-6/$freq
  let tstep = tclk/50
  let tstop = 10e-9 + 32*5*tclk
  tran $&tstep $&tstop 0 $&tstep

  meas tran vsup find v(VDD) at=1n
  let mid = 0.5*vsup

  * RATIO
  meas tran t_out2 when v(presc_clk)=$&mid rise=2
  meas tran t_out5 when v(presc_clk)=$&mid rise=5
  meas tran t_in10 when v(ring_clk)=$&mid rise=10
  meas tran t_in70 when v(ring_clk)=$&mid rise=70
  let ratio = (t_out5 - t_out2)/3/((t_in70 - t_in10)/60)

  * HOLD AND RUN CURRENT
  * The held window starts after the initial settling and ends before cal_en rises.
  meas tran ivdd_run avg i(vvdd) from=$&t_out2 to=$&t_out5
  meas tran ivdd_held avg i(vvdd) from=4n to=9.5n
  meas tran held_max max v(presc_clk) from=1n to=9.5n

  if $freq = 2100
    let presc_ratio = ratio
    let presc_idd_ua = -ivdd_run*1e6
    let presc_idd_held_ua = -ivdd_held*1e6
    let presc_held_max_v = held_max
    print presc_ratio presc_idd_ua presc_idd_held_ua presc_held_max_v
  else
    let presc_ratio_3500mhz = ratio
    let presc_idd_3500mhz_ua = -ivdd_run*1e6
    print presc_ratio_3500mhz presc_idd_3500mhz_ua
  end
end
.endc
.end
