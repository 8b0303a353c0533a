# TDC design

The TDC measures the phase of `div_clk` against `ref_tdc` with one inverter line. The line carries `div_clk`, and eight StrongARM stages clocked from `ref_tdc` compare neighbouring taps, so each threshold lies midway between two tap edges. Closed through its mux, the same line is the calibration ring, and the prescaler counts it against the reference.

## Structure

`tdc_mux` buffers `div_clk` and passes it, or t8 in calibration, through a transmission gate into one inverter that drives t0. The path has one inversion, so the ring (mux and eight stages) has nine. `tdc_line` holds the eight stages from t0 to t8. Each tap drives the next stage and two sampling stages, and t8 drives one sampling stage, the ring gate and a `nand2_2` that makes `ring_clk` while `cal_en` is high.

Stage K (`saff`) compares tap K with tap K+1. For a rising edge of `div_clk` the odd taps go high, so the odd tap of each pair drives `inp`. Its outputs (`s_b`, `r_b`) are precharged high and one falls when the stage decides. A NAND latch (`srlatch`) holds the decision until the next sample, and its `q` is `tdc_qK`. A bit is 1 once the rising edge of `div_clk` has passed the midpoint of its two taps, so the code counts up when `div_clk` leads.

`tdc_replica` copies the mux path for `ref_tdc` (buffer, transmission gate, inverter) and drives two sampling clocks. It holds both clocks low when `cal_en` is high or `tdc_en` is low, which leaves every stage precharged and every latch holding. `tdc_en` low also forces t0 high, so the line is quiet in standby. `start_retimer` is one `dfrtp_2` whose D and reset are both `dco_start_req`, clocked by `ref_tdc`.

| cell | ports |
|---|---|
| `tdc_mux` | `div_clk t8 cal_en tdc_en t0 ring_clk VDD VSS` |
| `tdc_line` | `t0 t1 t2 t3 t4 t5 t6 t7 t8 VDD VSS` |
| `saff` | `clk inp inn s_b r_b VDD VSS` |
| `srlatch` | `s_b r_b q q_b VDD VSS` |
| `tdc_replica` | `ref_tdc tdc_en cal_en clk_even clk_odd VDD VSS` |
| `start_retimer` | `ref_tdc dco_start_req dco_start VDD VSS` |

## Sizing

| device | size (um) | reason |
|---|---|---|
| line stage | NMOS LVT 2.5, PMOS 5 | step near 25 ps at tt with two stage inputs on every tap |
| mux input buffer | 1/2 then 5/10 | t0 gets the edge of a line tap whatever drives `div_clk` |
| transmission gates | NMOS 3, PMOS 6 | fast enough for t0, light on t8 |
| mux output | NMOS LVT 3, PMOS 6 | same edge rate as a line stage |
| StrongARM tail | 4 | short decision window |
| StrongARM input pair | LVT 1 | still conducts when both taps are low |
| clock drivers | even 8/16, odd 3/6 | the odd clock is 20 ps later |

Two choices are less obvious. The replica holds no line stages, because the clock driver and the decision time of the StrongARM already add the delay of about four stages (see "TDC: code 4 was not centred on zero phase"). The even stages (0, 2, 4, 6) run on an earlier clock than the odd ones, because their taps cross near ground where the NMOS input pair is slow (see "TDC: sampling stages that decided in pairs").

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
