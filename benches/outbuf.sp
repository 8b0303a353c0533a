IGLA output buffer bench: gated CLK_OUT at 1.0 GHz into 200 fF
.param vdd=1.8

* SUPPLIES
* The stimulus drivers have their own supply so that VDD carries the buffer alone.
vvdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vvss VSS 0 0

* DCO CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
xclk1 clk_src VSS VSS VDRV VDRV clk_mid sky130_fd_sc_hd__inv_1
xclk2 clk_mid VSS VSS VDRV VDRV dco_clk sky130_fd_sc_hd__inv_2
cclk dco_clk VSS 2f  $ wire estimate

* OUTPUT ENABLE
* Toggles sit within 30 ps of dco_clk edges, rising and falling, to hit the flop and latch windows.
ven en_src 0 pwl(0 0 4.98n 0 5.03n {vdd} 9.99n {vdd} 10.04n 0 15.00n 0 15.05n {vdd}
+ 20.01n {vdd} 20.06n 0 25.02n 0 25.07n {vdd} 30.03n {vdd} 30.08n 0
+ 35.47n 0 35.52n {vdd} 40.50n {vdd} 40.55n 0 45.53n 0 45.58n {vdd}
+ 50.97n {vdd} 51.02n 0 56.00n 0 56.05n {vdd} 61.03n {vdd} 61.08n 0
+ 66.00n 0 66.05n {vdd} 80.00n {vdd} 80.05n 0)
xen1 en_src VSS VSS VDRV VDRV en_mid sky130_fd_sc_hd__inv_1
xen2 en_mid VSS VSS VDRV VDRV out_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xout dco_clk out_en CLK_OUT VDD VSS outbuf
cload CLK_OUT VSS 200f

.option method=trap
.control
set num_threads=1
tran 5p 85n 0 10p

meas tran vsup find v(VDD) at=1n
let mid = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup

* PULSE COUNT
let above = v(CLK_OUT) gt mid
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let rising = steps gt 0
let falling = steps lt 0
let rises = mean(rising)*length(rising)
let falls = mean(falling)*length(falling)
let clk_out_pulses = rises

* SHORTEST PULSES
* The first pulse seeds both minima, so a run without CLK_OUT edges fails here.
meas tran first_high trig v(CLK_OUT) val=$&mid rise=1 targ v(CLK_OUT) val=$&mid fall=1
meas tran first_low trig v(CLK_OUT) val=$&mid fall=1 targ v(CLK_OUT) val=$&mid rise=2
let high_min = first_high
let low_min = first_low
let k = 2
while k le rises
  meas tran width trig v(CLK_OUT) val=$&mid rise=$&k targ v(CLK_OUT) val=$&mid fall=$&k
  if width lt high_min
    let high_min = width
  end
  let k = k + 1
end
let k = 2
while k lt rises
  let next = k + 1
  meas tran width trig v(CLK_OUT) val=$&mid fall=$&k targ v(CLK_OUT) val=$&mid rise=$&next
  if width lt low_min
    let low_min = width
  end
  let k = k + 1
end
let high_min_pct = high_min/1n*100
let low_min_pct = low_min/1n*100

* EDGES AND POWER
* Edges are taken from a pulse inside the last enable window, counted back from the end.
let edge = rises - 4
meas tran rise_time trig v(CLK_OUT) val=$&low rise=$&edge targ v(CLK_OUT) val=$&high rise=$&edge
meas tran fall_time trig v(CLK_OUT) val=$&high fall=$&edge targ v(CLK_OUT) val=$&low fall=$&edge
meas tran ivdd avg i(vvdd) from=70n to=79n
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let power_mw = -ivdd*vsup*1e3

print clk_out_pulses falls high_min_pct low_min_pct rise_ps fall_ps power_mw
.endc
.end
