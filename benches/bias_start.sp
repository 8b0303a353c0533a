IGLA bias start into the DCO's DAC: DCO stopped, running and disabled
.param vdd=1.8
.param vdda=1.8

.include ../spice/dco.sp

* SUPPLIES
* Each bias has its own VDDA source, so that the core current of the one whose output
* is cut off by the DAC can be read.
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvdda_stopped VDDA vdda_stopped 0
vvdda_running VDDA vdda_running 0
vvdda_off VDDA vdda_off 0
vvss VSS 0 0

* ENABLE
ven en_src 0 pulse(0 {vdd} 20n 200p 200p 1u 2u)
xdrv1 en_src VSS VSS VDD VDD en_mid sky130_fd_sc_hd__inv_1
xdrv2 en_mid VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_4
cw_en bias_en VSS 10f  $ wire estimate

* DCO CODES
* Band 0 at mid-scale (fine 1024)
vhigh code_high 0 {vdd}
vlow code_low 0 0

* DCO STOPPED, AS IN BIAS AND WAKE
xbias_stopped bias_en ibias_stopped_out vdda_stopped VSS bias
vsense_stopped ibias_stopped_out ibias_stopped 0
cw_stopped ibias_stopped VSS 5f  $ wire estimate
xdco_stopped ibias_stopped code_high code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ clk_stopped VDDA VDD VSS dco
cw_clk_stopped clk_stopped VSS 10f  $ wire estimate

* DCO RUNNING
xbias_running bias_en ibias_running_out vdda_running VSS bias
vsense_running ibias_running_out ibias_running 0
cw_running ibias_running VSS 5f  $ wire estimate
xdco_running ibias_running code_high code_high code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ clk_running VDDA VDD VSS dco
cw_clk_running clk_running VSS 10f  $ wire estimate
xbuf_running clk_running VSS VSS VDD VDD load_running sky130_fd_sc_hd__inv_2

* DCO DISABLED
xbias_off bias_en ibias_off_out vdda_off VSS bias
vsense_off ibias_off_out ibias_off 0
cw_off ibias_off VSS 5f  $ wire estimate
xdco_off ibias_off code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high clk_off
+ VDDA VDD VSS dco
cw_clk_off clk_off VSS 10f  $ wire estimate

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f bias_start.txt

* The step is held to 20 ps, about 25 a cycle of the running DCO at fast, enough for its mean current.
tran 20p 500n 0 20p
wrdata bias_start.txt v(bias_en) i(vsense_stopped) i(vsense_running) i(vvdda_off)
.endc
.end
