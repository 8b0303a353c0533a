IGLA bias bench: enable, settling and off current into the DCO diode
.param vdd=1.8
.param vdda=1.8

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}

* ENABLE
* bias_en comes from the logic, so it is driven through two kit inverters on VDD.
ven en_src 0 pulse(0 {vdd} 100n 200p 200p 500n 1u)
xdrv1 en_src VSS VSS VDD VDD en_mid sky130_fd_sc_hd__inv_1
xdrv2 en_mid VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_4
vvss VSS 0 0

* DEVICE UNDER TEST
xbias bias_en ibias VDDA VSS bias

* DCO INPUT
* The zero-volt source only measures the branch current.
vsense ibias diode 0
xdiode diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cmirror diode VSS 1p  $ DCO mirror gates, estimate

.option method=trap
.control
set num_threads=1
tran 0.2n 1u 0 0.5n

* Currents are averaged because trap leaves a small alternating residue on them.
meas tran ioff_start avg i(vvdda) from=50n to=95n
meas tran ioff_end avg i(vvdda) from=900n to=990n
meas tran ibias_a avg i(vsense) from=500n to=590n
meas tran ivdda_a avg i(vvdda) from=500n to=590n
meas tran vsup find v(VDD) at=50n
let half = 0.5*vsup
let target = 0.95*ibias_a
meas tran t_enable when v(bias_en)=$&half rise=1
meas tran t_settle when i(vsense)=$&target rise=1

let ibias_ua=ibias_a*1e6
let ivdda_ua=-ivdda_a*1e6
let ioff_ua=max(abs(ioff_start), abs(ioff_end))*1e6
let settle_ns=(t_settle-t_enable)*1e9
print ibias_ua ivdda_ua ioff_ua settle_ns
.endc
.end
