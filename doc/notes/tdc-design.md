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

All figures come from the schematic, in the `tdc_nominal` bench (the `tdc` deck with nominal devices), from `signoff sim signoff/igla.toml tdc_nominal --corner tt,slow,fast` on this tree. Over 10 mismatch samples at tt (`signoff sim signoff/igla.toml tdc --corner tt --samples 10`) the largest DNL was 0.206 LSB, and the step ran from 26.92 to 27.54 ps. The thresholds come from the threshold search, whose gaps are at most 0.044 LSB, so a DNL is known to within about 0.04 LSB and the ratio of ring period to step to within about 0.5 % (see "TDC threshold search").

| figure | tt | slow | fast |
|---|---|---|---|
| ring frequency, `ring_mhz` (MHz) | 1674.6 | 1298.6 | 2190.2 |
| prescaler output, `presc_mhz` (MHz) | 52.33 | 40.58 | 68.44 |
| ring over prescaler, `presc_ratio` | 32.00 | 32.00 | 32.00 |
| ring period over 18, `tau_ps` (ps) | 33.2 | 42.8 | 25.4 |
| TDC step, `tdc_step_ps` (ps) | 27.35 | 35.12 | 21.01 |
| ring period over TDC step | 21.83 | 21.93 | 21.73 |
| largest DNL, `dnl_max_lsb` (LSB) | 0.139 | 0.178 | 0.168 |
| threshold 1 from threshold 0, `threshold_1_ps` (ps) | 31.17 | 41.36 | 24.55 |
| threshold 2 (ps) | 57.69 | 73.30 | 44.13 |
| threshold 3 (ps) | 85.65 | 109.28 | 65.50 |
| threshold 4 (ps) | 111.16 | 141.11 | 85.10 |
| threshold 5 (ps) | 139.18 | 178.23 | 107.01 |
| threshold 6 (ps) | 164.28 | 210.51 | 126.32 |
| threshold 7 (ps) | 191.46 | 245.81 | 147.10 |
| centre of code 4, `code4_centre_ps` (ps) | 13.8 | 21.8 | 9.8 |
| TDC current in the last search round, `tdc_current_ua` (uA) | 107.0 | 105.5 | 116.6 |
| TDC current in calibration, `cal_current_ua` (uA) | 670 | 509 | 894 |
| `ref_tdc` edge to `dco_start` rising (ns) | 0.21 | 0.31 | 0.15 |
| `dco_start_req` falling to `dco_start` falling (ns) | 0.15 | 0.22 | 0.11 |
| latest code bit change after the reference edge, `late_change_ns` (ns) | 4.96 | 5.16 | 4.47 |

`tau_ps` is the ring period over 18, as if the mux path were one stage. The mux path is slower, so the TDC step is the threshold spacing from the search. The logic should convert the ring count to a step with the ratio of ring period to TDC step in the table, not with 18.

The phase of the centre of code 4 is `t(div_clk) - t(ref_tdc)`, positive when `div_clk` lags, and it is a static phase offset of the loop. Every threshold is the one reached with its bit still set by a leading cycle. After a lagging cycle each threshold lies about 6 ps earlier at tt (see "TDC: thresholds that depend on the previous code"), and within about 1 ps of a threshold a bit can still change until the stages are precharged (see "TDC: code bits that settled late").

## Open points

- The TDC step is 35.12 ps at slow, just above the 35 ps that the jitter budget allows, and 27.35 ps at tt against the 25 ps aimed for. Part of the excess at slow is the even and odd alternation, which stretches the span of the end thresholds.
- The ring runs at 1.67 GHz at tt instead of about 2.1 GHz. The slower ring leaves more margin in the prescaler.
- The even and odd clocks make the DNL depend on how well the clock skew tracks the decision delay across corners. A StrongARM that works at both input levels would remove the skew.
- A stage that commits to its first decision would remove both the 0.2 LSB of hysteresis and the late changes of the code near a threshold.
