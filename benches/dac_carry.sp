IGLA DAC carry bench: steps of the fine code from operating points, DAC loaded by the ring it sets
.param vdd=1.8
.param vdda=1.8

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0
vsense VDDA vdda_monitor 0

* BIAS
vbias_en bias_en 0 {vdd}
xbias bias_en ibias VDDA VSS bias
cw_ibias ibias VSS 5f  $ wire estimate

* CODES
* dco_start stays low, so the ring is held and every point is static. The swept index picks
* the code from a list of 100: both sides of every segment carry, and the tracking steps and the
* fine3, fine4 and fine5 carries in the first, middle and last segment.
vdco_en dco_en 0 {vdd}
vstart dco_start 0 0
vindex index 0 0
bcode code 0 v = pwl(v(index),
+ 0,0, 1,1, 2,2, 3,3, 4,4, 5,5, 6,6, 7,7, 8,8, 9,15, 10,16, 11,31, 12,32, 13,63, 14,64, 15,127,
+ 16,128, 17,191, 18,192, 19,255, 20,256, 21,319, 22,320, 23,383, 24,384, 25,447, 26,448,
+ 27,511, 28,512, 29,575, 30,576, 31,639, 32,640, 33,703, 34,704, 35,767, 36,768, 37,831,
+ 38,832, 39,895, 40,896, 41,959, 42,960, 43,1023, 44,1024, 45,1025, 46,1026, 47,1027, 48,1028,
+ 49,1029, 50,1030, 51,1031, 52,1032, 53,1039, 54,1040, 55,1055, 56,1056, 57,1087, 58,1088,
+ 59,1151, 60,1152, 61,1215, 62,1216, 63,1279, 64,1280, 65,1343, 66,1344, 67,1407, 68,1408,
+ 69,1471, 70,1472, 71,1535, 72,1536, 73,1599, 74,1600, 75,1663, 76,1664, 77,1727, 78,1728,
+ 79,1791, 80,1792, 81,1855, 82,1856, 83,1919, 84,1920, 85,1983, 86,1984, 87,1985, 88,1986,
+ 89,1987, 90,1988, 91,1989, 92,1990, 93,1991, 94,1992, 95,1999, 96,2000, 97,2015, 98,2016,
+ 99,2047)
bfine0 fine0 0 v = {vdd} * (floor(v(code) / 1 + 0.5e-3) - 2 * floor(v(code) / 2 + 0.5e-3))
bfine1 fine1 0 v = {vdd} * (floor(v(code) / 2 + 0.5e-3) - 2 * floor(v(code) / 4 + 0.5e-3))
bfine2 fine2 0 v = {vdd} * (floor(v(code) / 4 + 0.5e-3) - 2 * floor(v(code) / 8 + 0.5e-3))
bfine3 fine3 0 v = {vdd} * (floor(v(code) / 8 + 0.5e-3) - 2 * floor(v(code) / 16 + 0.5e-3))
bfine4 fine4 0 v = {vdd} * (floor(v(code) / 16 + 0.5e-3) - 2 * floor(v(code) / 32 + 0.5e-3))
bfine5 fine5 0 v = {vdd} * (floor(v(code) / 32 + 0.5e-3) - 2 * floor(v(code) / 64 + 0.5e-3))
bfine0_b fine0_b 0 v = {vdd} - v(fine0)
bfine1_b fine1_b 0 v = {vdd} - v(fine1)
bfine2_b fine2_b 0 v = {vdd} - v(fine2)
bfine3_b fine3_b 0 v = {vdd} - v(fine3)
bfine4_b fine4_b 0 v = {vdd} - v(fine4)
bfine5_b fine5_b 0 v = {vdd} - v(fine5)
bseg1 seg1 0 v = {vdd} * u(v(code) - 63.5)
bseg2 seg2 0 v = {vdd} * u(v(code) - 127.5)
bseg3 seg3 0 v = {vdd} * u(v(code) - 191.5)
bseg4 seg4 0 v = {vdd} * u(v(code) - 255.5)
bseg5 seg5 0 v = {vdd} * u(v(code) - 319.5)
bseg6 seg6 0 v = {vdd} * u(v(code) - 383.5)
bseg7 seg7 0 v = {vdd} * u(v(code) - 447.5)
bseg8 seg8 0 v = {vdd} * u(v(code) - 511.5)
bseg9 seg9 0 v = {vdd} * u(v(code) - 575.5)
bseg10 seg10 0 v = {vdd} * u(v(code) - 639.5)
bseg11 seg11 0 v = {vdd} * u(v(code) - 703.5)
bseg12 seg12 0 v = {vdd} * u(v(code) - 767.5)
bseg13 seg13 0 v = {vdd} * u(v(code) - 831.5)
bseg14 seg14 0 v = {vdd} * u(v(code) - 895.5)
bseg15 seg15 0 v = {vdd} * u(v(code) - 959.5)
bseg16 seg16 0 v = {vdd} * u(v(code) - 1023.5)
bseg17 seg17 0 v = {vdd} * u(v(code) - 1087.5)
bseg18 seg18 0 v = {vdd} * u(v(code) - 1151.5)
bseg19 seg19 0 v = {vdd} * u(v(code) - 1215.5)
bseg20 seg20 0 v = {vdd} * u(v(code) - 1279.5)
bseg21 seg21 0 v = {vdd} * u(v(code) - 1343.5)
bseg22 seg22 0 v = {vdd} * u(v(code) - 1407.5)
bseg23 seg23 0 v = {vdd} * u(v(code) - 1471.5)
bseg24 seg24 0 v = {vdd} * u(v(code) - 1535.5)
bseg25 seg25 0 v = {vdd} * u(v(code) - 1599.5)
bseg26 seg26 0 v = {vdd} * u(v(code) - 1663.5)
bseg27 seg27 0 v = {vdd} * u(v(code) - 1727.5)
bseg28 seg28 0 v = {vdd} * u(v(code) - 1791.5)
bseg29 seg29 0 v = {vdd} * u(v(code) - 1855.5)
bseg30 seg30 0 v = {vdd} * u(v(code) - 1919.5)
bseg31 seg31 0 v = {vdd} * u(v(code) - 1983.5)
bseg1_b seg1_b 0 v = {vdd} - v(seg1)
bseg2_b seg2_b 0 v = {vdd} - v(seg2)
bseg3_b seg3_b 0 v = {vdd} - v(seg3)
bseg4_b seg4_b 0 v = {vdd} - v(seg4)
bseg5_b seg5_b 0 v = {vdd} - v(seg5)
bseg6_b seg6_b 0 v = {vdd} - v(seg6)
bseg7_b seg7_b 0 v = {vdd} - v(seg7)
bseg8_b seg8_b 0 v = {vdd} - v(seg8)
bseg9_b seg9_b 0 v = {vdd} - v(seg9)
bseg10_b seg10_b 0 v = {vdd} - v(seg10)
bseg11_b seg11_b 0 v = {vdd} - v(seg11)
bseg12_b seg12_b 0 v = {vdd} - v(seg12)
bseg13_b seg13_b 0 v = {vdd} - v(seg13)
bseg14_b seg14_b 0 v = {vdd} - v(seg14)
bseg15_b seg15_b 0 v = {vdd} - v(seg15)
bseg16_b seg16_b 0 v = {vdd} - v(seg16)
bseg17_b seg17_b 0 v = {vdd} - v(seg17)
bseg18_b seg18_b 0 v = {vdd} - v(seg18)
bseg19_b seg19_b 0 v = {vdd} - v(seg19)
bseg20_b seg20_b 0 v = {vdd} - v(seg20)
bseg21_b seg21_b 0 v = {vdd} - v(seg21)
bseg22_b seg22_b 0 v = {vdd} - v(seg22)
bseg23_b seg23_b 0 v = {vdd} - v(seg23)
bseg24_b seg24_b 0 v = {vdd} - v(seg24)
bseg25_b seg25_b 0 v = {vdd} - v(seg25)
bseg26_b seg26_b 0 v = {vdd} - v(seg26)
bseg27_b seg27_b 0 v = {vdd} - v(seg27)
bseg28_b seg28_b 0 v = {vdd} - v(seg28)
bseg29_b seg29_b 0 v = {vdd} - v(seg29)
bseg30_b seg30_b 0 v = {vdd} - v(seg30)
bseg31_b seg31_b 0 v = {vdd} - v(seg31)

* DEVICE UNDER TEST
xdac ibias dco_en dco_start fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b
+ fine4_b fine5_b seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ seg16 seg17 seg18 seg19 seg20 seg21 seg22 seg23 seg24 seg25 seg26 seg27 seg28 seg29 seg30 seg31
+ seg1_b seg2_b seg3_b seg4_b seg5_b seg6_b seg7_b seg8_b seg9_b seg10_b seg11_b seg12_b seg13_b
+ seg14_b seg15_b seg16_b seg17_b seg18_b seg19_b seg20_b seg21_b seg22_b seg23_b seg24_b seg25_b
+ seg26_b seg27_b seg28_b seg29_b seg30_b seg31_b run vp vn VDDA VSS dco_dac
cw_vp vp VSS 2f  $ wire estimate
cw_vn vn VSS 2f  $ wire estimate
cw_run run VSS 1f  $ wire estimate

* RING
xstage1 n3 run n1 vp vn VDDA VSS dco_stage
xstage2 n1 VDDA n2 vp vn VDDA VSS dco_stage
xstage3 n2 VDDA n3 vp vn VDDA VSS dco_stage

* TAIL MONITOR
* A fourth stage with its input low holds its PMOS switch on into a kit diode, which keeps the
* tail in saturation. Its supply current is the tail current that the DAC sets in the ring.
xmonitor VSS VDDA mid vp vn vdda_monitor VSS dco_stage
xload mid mid VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
cw_mid mid VSS 2f  $ wire estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vindex 0 99 1
wrdata dac_carry.txt v(code) i(vsense) v(vp) v(xdac.vd)
.endc
.end
