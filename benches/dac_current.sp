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
xdac ibias dco_en dco_start
+ fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b seg1 seg2 seg3
+ seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18 seg19 seg20
+ seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31 seg1_b seg2_b seg3_b seg4_b
+ seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b seg14_b seg15_b seg16_b seg17_b
+ seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b seg26_b seg27_b seg28_b seg29_b
+ seg30_b seg31_b
+ run vp vn VDDA VSS dco_dac
cw_vp vp VSS 2f  $ wire estimate
cw_vn vn VSS 2f  $ wire estimate

* FILTER PROBES
* Small AC currents into the driven side of each mirror gate filter, zero at DC. Each
* filter's gain is the ratio of its two ends, so the two probes can run together.
iprobe VSS xdac.vb_diode dc 0 ac 1n
iprobe_base VSS xdac.vbias dc 0 ac 1n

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

foreach bit 0 1 2 3 4 5
  alter vfine$bit dc = $vsup
  alter vfineb$bit dc = 0
end
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vseg$segment dc = $vsup
  alter vsegb$segment dc = 0
end
op
let tail_p_full = i(vmid_p) * 1e6
let tail_n_full = -i(vmid_n) * 1e6
echo "tail_p_code2047_ua = $&tail_p_full"
echo "tail_n_code2047_ua = $&tail_n_full"

* The running DCO opens the fast-charge switches across the filters
alter vdco_start dc = $vsup
ac dec 50 10 10meg
let filter_gain = mag(v(xdac.vb) / v(xdac.vb_diode))
let base_filter_gain = mag(v(xdac.vbase) / v(xdac.vbias))
meas ac corner when filter_gain=0.70711 fall=1
meas ac base_corner when base_filter_gain=0.70711 fall=1
echo "filter_corner_hz = $&corner"
echo "base_filter_corner_hz = $&base_corner"
.endc
.end
