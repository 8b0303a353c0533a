IGLA DAC bench: fine-code steps from operating points, DAC loaded by the ring it sets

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
* dco_start stays low, so the ring is held and every point is static. The swept index picks the
* code. With mode low it steps every segment carry (16p+15 to 16p+16). With mode high it steps
* the tracking codes and the fine3 carry of acquisition codes 0, 128 and 254, then code 2047.
vdco_en dco_en 0 {vdd}
vstart dco_start 0 0
vindex index 0 0
vmode mode 0 0
bstep step 0 v = floor(v(index) + 0.5)
bblock block 0 v = floor((v(step) - 1) / 8)
bcode code 0 v = v(mode) < 0.5
+ ? 16*floor(v(step)/2) + 15 + v(step) - 2*floor(v(step)/2)
+ : v(step) < 0.5 ? 0 : v(step) > 24.5 ? 2047
+ : 8*(128*v(block) - 2*floor(v(block)/2)) + v(step) - 8*v(block)
bfine0 fine0 0 v = {vdd} * (floor(v(code)) - 2*floor(v(code)/2))
bfine1 fine1 0 v = {vdd} * (floor(v(code)/2) - 2*floor(v(code)/4))
bfine2 fine2 0 v = {vdd} * (floor(v(code)/4) - 2*floor(v(code)/8))
bfine3 fine3 0 v = {vdd} * (floor(v(code)/8) - 2*floor(v(code)/16))
bfine4 fine4 0 v = {vdd} * (floor(v(code)/16) - 2*floor(v(code)/32))
bfine5 fine5 0 v = {vdd} * (floor(v(code)/32) - 2*floor(v(code)/64))
bfine6 fine6 0 v = {vdd} * (floor(v(code)/64) - 2*floor(v(code)/128))
bfine7 fine7 0 v = {vdd} * (floor(v(code)/128) - 2*floor(v(code)/256))
bfine8 fine8 0 v = {vdd} * (floor(v(code)/256) - 2*floor(v(code)/512))
bfine9 fine9 0 v = {vdd} * (floor(v(code)/512) - 2*floor(v(code)/1024))
bfine10 fine10 0 v = {vdd} * floor(v(code)/1024)

* DEVICE UNDER TEST
xdac ibias dco_en dco_start fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ run vp vn VDDA VSS dco_dac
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

* SEGMENT CARRIES
dc vindex 0 253 1
wrdata dac_carries.txt v(code) i(vsense)

* TRACKING STEPS
alter vmode dc = 1
dc vindex 0 25 1
wrdata dac_tracking.txt v(code) i(vsense)
.endc
.end
