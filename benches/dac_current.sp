IGLA DCO DAC bench: mirrored tail currents at fine 0 and 2047
.param vdd=1.8
.param vdda=1.8

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* BIAS
vbias_en bias_en 0 {vdd}
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate

* DEVICE UNDER TEST
* The ring is held (dco_start low), and one copy of each stage tail mirrors vp and vn
* into a source at mid-supply.
vdco_en dco_en 0 {vdd}
vdco_start dco_start 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 0
vfine8 fine8 0 0
vfine9 fine9 0 0
vfine10 fine10 0 0
xdac ibias dco_en dco_start fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ run vp vn VDDA VSS dco_dac
cw_vp vp VSS 2f  $ wire estimate
cw_vn vn VSS 2f  $ wire estimate

* FILTER PROBE
* A small AC current into the diode side of the mirror gate filter, zero at DC
iprobe VSS xdac.vb_diode dc 0 ac 1n

* TAIL COPIES
vmid_p tail_p 0 {vdda / 2}
xtail_p tail_p vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.3 mult=13 m=13
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vmid_n tail_n 0 {vdda / 2}
xtail_n tail_n vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=13 m=13
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let supply = v(VDD)
set vsup = "$&supply"
let tail_p_0 = i(vmid_p) * 1e6
let tail_n_0 = -i(vmid_n) * 1e6
let vb_0 = v(xdac.vb)
echo "tail_p_code0_ua = $&tail_p_0"
echo "tail_n_code0_ua = $&tail_n_0"
echo "vb_code0_v = $&vb_0"
destroy all

foreach bit 0 1 2 3 4 5 6 7 8 9 10
  alter vfine$bit dc = $vsup
end
op
let tail_p_full = i(vmid_p) * 1e6
let tail_n_full = -i(vmid_n) * 1e6
echo "tail_p_code2047_ua = $&tail_p_full"
echo "tail_n_code2047_ua = $&tail_n_full"

* The running DCO opens the fast-charge switch across the filter
alter vdco_start dc = $vsup
ac dec 50 10 10meg
let filter_gain = mag(v(xdac.vb) / v(xdac.vb_diode))
meas ac corner when filter_gain=0.70711 fall=1
echo "filter_corner_hz = $&corner"
.endc
.end
