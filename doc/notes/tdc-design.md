# TDC design

The TDC measures the phase of `div_clk` against `ref_tdc` with one inverter line. The line carries `div_clk`, and eight StrongARM stages clocked from `ref_tdc` compare neighbouring taps, so each threshold lies midway between two tap edges. Closed through its mux, the same line is the calibration ring, and the prescaler counts it against the reference.

## Structure

`tdc_core` holds the line, the ring mux, the eight sampling stages, two dummy stages and the last drivers of the two sampling clocks. It is the cell that is drawn (see "TDC core layout"). `tdc_mux` buffers `div_clk` and passes it, or t8 in calibration, through a transmission gate into one inverter that drives t0. The path has one inversion, so the ring (mux and eight stages) has nine. `tdc_line` holds the eight stages from t0 to t8. t8 also drives the ring gate and a `nand2_2` that makes `ring_clk` while `cal_en` is high.

Stage K (`saff`) compares tap K with tap K+1. For a rising edge of `div_clk` the odd taps go high, so the odd tap of each pair drives `inp`. Its outputs (`s_b`, `r_b`) are precharged high and one falls when the stage decides. The stage commits early: about 110 ps after its clock a second tail device cuts the input pair off and two latch tails let the cross-coupled pair finish alone, so later tap edges cannot undo a weak decision (see "TDC: code bits that settled late"). A NAND latch (`srlatch`) outside the core holds the decision until the next sample, and its `q` is `tdc_qK`. A bit is 1 once the rising edge of `div_clk` has passed the midpoint of its two taps, so the code counts up when `div_clk` leads.

Every tap drives one input of an even-clocked stage and one of an odd-clocked stage. t0 and t8 get theirs from the dummy stages `xdum0` (odd clock) and `xdum8` (even clock), whose other input is tied to VSS and whose outputs are left open, so each clock also drives five stages.

`tdc_replica` copies the mux path for `ref_tdc` (buffer, transmission gate, inverter) and its output `ck` feeds both clock drivers in the core. It holds `ck` low when `cal_en` is high or `tdc_en` is low, which leaves every stage precharged and every latch holding. `tdc_en` low also forces t0 high, so the line is quiet in standby. `start_retimer` is one `dfrtp_2` whose D and reset are both `dco_start_req`, clocked by `ref_tdc`.

| cell | ports |
|---|---|
| `tdc_core` | `div_clk cal_en tdc_en ck_in ring_clk s_b0 r_b0` to `s_b7 r_b7` `VDD VSS` |
| `tdc_mux` | `div_clk t8 cal_en tdc_en t0 ring_clk VDD VSS` |
| `tdc_line` | `t0 t1 t2 t3 t4 t5 t6 t7 t8 VDD VSS` |
| `saff` | `clk inp inn s_b r_b VDD VSS` |
| `srlatch` | `s_b r_b q q_b VDD VSS` |
| `tdc_replica` | `ref_tdc tdc_en cal_en ck VDD VSS` |
| `start_retimer` | `ref_tdc dco_start_req dco_start VDD VSS` |

## Sizing

| device | size (um) | reason |
|---|---|---|
| line stage | NMOS LVT 5, PMOS 10 | step near 28 ps at tt with the drawn tap wire of about 7.6 fF |
| mux input buffer | 1/2 then 5/10 | t0 gets the edge of a line tap whatever drives `div_clk` |
| transmission gates | NMOS 3, PMOS 6 | light on t8 |
| mux output | NMOS LVT 6, PMOS 12 | same edge rate as a line stage |
| StrongARM tail | 4, with a window switch of 4 in series | short decision window |
| StrongARM input pair | LVT 1 | still conducts when both taps are low |
| window delay | three minimum inverters, then one for `late` | input pair off about 110 ps after the clock at tt |
| latch tails | 1 | as wide as the latch pair |
| clock drivers | even 8/16, odd 5/10 | the odd clock later, set on the extracted spines (about 70 fF each) |

The line stages were twice as narrow on the schematic. The drawn taps carry about 7.6 fF of wire each, and with the first sizes the extracted ring ran at 1258 MHz against 1731 MHz and the step grew from 25.6 to 35.2 ps at tt. Twice the width brought the extracted step back to 28.0 ps.

The replica holds no line stages, because the clock drivers and the decision time of the StrongARM already add the delay of several stages (see "TDC: code 4 was not centred on zero phase"). The even stages (0, 2, 4, 6) run on an earlier clock than the odd ones, because their taps cross near ground where the NMOS input pair is slow (see "TDC: sampling stages that decided in pairs"). The odd driver was tried at 8, 10 and 12 um on the extracted core at tt. At 10 um the DNL was 0.21 LSB, while at 8 and 12 um the odd thresholds moved out of the search's brackets and the search did not close. A schematic trial with the clock wire as lumped 75 fF had put the balance near 10 um too (odd thresholds 9 ps late at 12 um and 26 ps late at 16 um).

## Results

The extracted figures come from the drawn core (capacitance only) in the `tdc` bench of `signoff/tdc.toml`, nominal devices, in the CI runs of commits d921c8a and 67ec4f3, which gave the same figures. The schematic figures are those of the first sizes (line 2.5/5 um, odd driver 8/4 um, no tap wire), from `signoff sim signoff/igla.toml tdc_nominal` on commit 917c3c9, with the falling edge of `div_clk` 5.2 ns after its rise at tt and 5.0 ns at slow and fast. The thresholds come from the threshold search, whose gaps are at most 0.05 LSB, so a DNL is known to within about 0.04 LSB (see "TDC threshold search").

| figure | tt | slow | fast |
|---|---|---|---|
| TDC step, `tdc_step_ps` (ps), schematic / extracted | 25.57 / 27.86 | 33.12 / 35.62 | 19.63 / 22.16 |
| ring frequency, `ring_mhz` (MHz), schematic / extracted | 1731.4 / 1659.4 | / 1291.0 | / 2108.2 |
| ring period over TDC step, `ring_steps`, schematic / extracted | 22.59 / 21.63 | / 21.74 | / 21.41 |
| largest DNL, `dnl_max_lsb` (LSB), schematic / extracted | 0.106 / 0.241 | 0.121 / 0.207 | 0.137 / 0.247 |
| largest DNL after a lagging cycle, `dnl_lag_max_lsb` (LSB), extracted | 0.210 | 0.188 | 0.213 |
| hysteresis, lagging against leading (LSB), extracted | 0.084 to 0.121 | 0.080 to 0.121 | 0.082 to 0.120 |
| centre of code 4, `code4_centre_ps` (ps), extracted | 51.9 | 70.7 | 39.4 |
| latest code bit change after the reference edge, `late_change_ns` (ns), extracted | 0.97 | 1.39 | 0.75 |
| prescaler output, `presc_mhz` (MHz), ratio 32, extracted | 51.85 | 40.35 | 65.88 |
| TDC current in the last search round, `tdc_current_ua` (uA), extracted | 371 | 363 | 386 |
| TDC current in calibration, `cal_current_ua` (uA), extracted | 1283 | 969 | 1684 |
| `ref_tdc` edge to `dco_start` rising (ns) | 0.21 | 0.31 | 0.15 |
| `dco_start_req` falling to `dco_start` falling (ns) | 0.15 | 0.22 | 0.11 |

| threshold | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| from threshold 0 at tt, extracted (ps) | 31.97 | 64.00 | 86.28 | 118.71 | 141.78 | 173.87 | 195.01 |
| from threshold 0 at slow, extracted (ps) | 41.13 | 81.10 | 110.9 | 151.5 | 181.0 | 221.1 | 249.3 |
| from threshold 0 at fast, extracted (ps) | 25.23 | 50.46 | 68.66 | 94.29 | 113.2 | 138.4 | 155.1 |

The logic converts the ring count to TDC steps with 1379/64 = 21.55, the mean of the extracted ratios before the stage committed early (21.52, 21.83 and 21.30 on commit 6d57e14), within 0.9 % of every corner above.

The present sizes on the schematic, with no wire (`signoff sim signoff/tdc.toml tdc --schematic`, outside CI on commit 67ec4f3), ring at 1901.4, 1490.7 and 2432.1 MHz. At slow the step is 32.03 ps, the ratio 20.95 and the largest DNL 0.401 LSB (0.461 after a lagging cycle), since the odd clock's driver was sized on the extracted spines. At tt and fast the search, whose brackets follow the drawn core, lost threshold 3 and threshold 7 outside them, so those runs gave no figures. The odd thresholds still sit a few picoseconds early or late against the even ones, which sets most of the DNL.

The phase of the centre of code 4 is `t(div_clk) - t(ref_tdc)`, positive when `div_clk` lags, and it is a static phase offset of the loop. It grew from 13.8 ps on the first schematic to about two steps, because the stage now decides on the window's end rather than over the whole evaluation. Each threshold above is the one reached with its bit still set by a leading cycle, and the lagging values lie 0.08 to 0.12 LSB earlier (see "TDC: thresholds that depend on the previous code"). The search current is three to four times what it was (107 uA at tt), from the wider line, the window delay of every stage and about 70 fF of wire on each clock.

## Open points

- The TDC step is 35.62 ps at slow, just above the 35 ps that the jitter budget allows.
- Code 4 lies about two steps behind zero phase instead of at zero.
- The even and odd clocks make the DNL depend on how well the clock skew tracks the decision delay across corners. A StrongARM that works at both input levels would remove the skew.
- The hysteresis of about 0.1 LSB is not carried in the loop model.
