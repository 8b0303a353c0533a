IGLA reference buffer bench: REF_IN at 100 MHz, ref_tdc gated on and off
.param vdd=1.8

* SUPPLIES
* Drivers and loads have their own supplies so that VDD carries the buffer alone.
vvdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vload VLOAD 0 {vdd}
vvss VSS 0 0

* REFERENCE SOURCE
vref ref_src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rsource ref_src REF_IN 100

* TDC ENABLE
ven en_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xen1 en_src VSS VSS VDRV VDRV en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDRV VDRV tdc_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xref REF_IN tdc_en ref_clk ref_tdc VDD VSS refbuf

* LOADS
xclkload ref_clk VSS VSS VLOAD VLOAD clk_tree sky130_fd_sc_hd__clkbuf_4
cclk ref_clk VSS 20f  $ wire estimate
xtdcload ref_tdc VSS VSS VLOAD VLOAD replica_in sky130_fd_sc_hd__inv_4
ctdc ref_tdc VSS 20f  $ wire estimate

.option method=trap
.control
set num_threads=1
tran 10p 400n 0 20p

meas tran vsup find v(VDD) at=1n
let mid = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup

* DUTY AND DELAYS
* Cycle 10 with ref_tdc running, cycle 30 with it gated off.
meas tran clk_high trig v(ref_clk) val=$&mid rise=10 targ v(ref_clk) val=$&mid fall=10
meas tran clk_period trig v(ref_clk) val=$&mid rise=10 targ v(ref_clk) val=$&mid rise=11
meas tran clk_high_gated trig v(ref_clk) val=$&mid rise=30 targ v(ref_clk) val=$&mid fall=30
meas tran clk_rise_delay trig v(REF_IN) val=$&mid rise=10 targ v(ref_clk) val=$&mid rise=10
meas tran clk_fall_delay trig v(REF_IN) val=$&mid fall=10 targ v(ref_clk) val=$&mid fall=10
meas tran tdc_rise_delay trig v(REF_IN) val=$&mid rise=10 targ v(ref_tdc) val=$&mid rise=10
meas tran tdc_fall_delay trig v(REF_IN) val=$&mid fall=10 targ v(ref_tdc) val=$&mid fall=10

* EDGES
meas tran clk_rise trig v(ref_clk) val=$&low rise=10 targ v(ref_clk) val=$&high rise=10
meas tran clk_fall trig v(ref_clk) val=$&high fall=10 targ v(ref_clk) val=$&low fall=10
meas tran tdc_rise trig v(ref_tdc) val=$&low rise=10 targ v(ref_tdc) val=$&high rise=10
meas tran tdc_fall trig v(ref_tdc) val=$&high fall=10 targ v(ref_tdc) val=$&low fall=10

* SUPPLY CURRENT AND GATING
meas tran ivdd_on avg i(vvdd) from=100n to=200n
meas tran ivdd_off avg i(vvdd) from=300n to=400n
meas tran tdc_gated_max max v(ref_tdc) from=210n to=400n

let ref_clk_duty_pct = clk_high/clk_period*100
let ref_clk_duty_gated_pct = clk_high_gated/clk_period*100
let clk_delay_rise_ps = clk_rise_delay*1e12
let clk_delay_fall_ps = clk_fall_delay*1e12
let tdc_delay_rise_ps = tdc_rise_delay*1e12
let tdc_delay_fall_ps = tdc_fall_delay*1e12
let clk_rise_ps = clk_rise*1e12
let clk_fall_ps = clk_fall*1e12
let tdc_rise_ps = tdc_rise*1e12
let tdc_fall_ps = tdc_fall*1e12
let idd_tdc_on_ua = -ivdd_on*1e6
let idd_tdc_off_ua = -ivdd_off*1e6
let switched_off_ff = idd_tdc_off_ua/(vsup*100)*1e3

print ref_clk_duty_pct ref_clk_duty_gated_pct clk_delay_rise_ps clk_delay_fall_ps tdc_delay_rise_ps tdc_delay_fall_ps
print clk_rise_ps clk_fall_ps tdc_rise_ps tdc_fall_ps idd_tdc_on_ua idd_tdc_off_ua switched_off_ff tdc_gated_max
.endc
.end
