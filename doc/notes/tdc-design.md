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

All figures come from the schematic, in the `tdc` bench with nominal devices (no mismatch). The prescaler figures at tt and slow come from a second run of the calibration part of the same deck, made after the measure was changed to skip the first prescaler edge, which comes from the power-up state of the toggles. The sweep steps the phase by 1/120 of nine ring steps (about 0.09 LSB), which bounds the resolution of each threshold.

| figure | tt | slow | fast |
|---|---|---|---|
| ring frequency, `ring_mhz` (MHz) | 1675 | 1299 | 2190 |
| prescaler output, `presc_mhz` (MHz) | 52.33 | 40.59 | 68.44 |
| ring over prescaler, `presc_ratio` | 32.00 | 32.00 | 32.00 |
| ring period over 18, `tau_ps` (ps) | 33.2 | 42.8 | 25.4 |
| TDC step, mean threshold spacing (ps) | 27.2 | 35.2 | 20.9 |
| ring period over TDC step | 21.99 | 21.86 | 21.84 |
| largest DNL (LSB) | 0.11 | 0.19 | 0.09 |
| threshold of `tdc_q0` (ps) | -107.6 | -145.1 | -82.3 |
| threshold of `tdc_q1` (ps) | -77.6 | -103.7 | -59.5 |
| threshold of `tdc_q2` (ps) | -50.1 | -71.6 | -38.6 |
| threshold of `tdc_q3` (ps) | -22.7 | -33.2 | -17.8 |
| threshold of `tdc_q4` (ps) | 2.4 | -4.5 | 1.3 |
| threshold of `tdc_q5` (ps) | 29.8 | 33.9 | 24.0 |
| threshold of `tdc_q6` (ps) | 55.0 | 66.0 | 43.2 |
| threshold of `tdc_q7` (ps) | 82.5 | 101.4 | 64.1 |
| centre of code 4 (ps) | -10.2 | -18.9 | -8.3 |
| clock-to-q at balance, `tdc_q0` / `tdc_q7` (ns) | 0.73 / 0.60 | 0.84 / 0.82 | 0.54 / 0.48 |
| TDC current in the sweep, `tdc_current_ua` (uA) | 102.7 | 100.9 | 104.6 |
| TDC current in calibration, `cal_current_ua` (uA) | 669 | 509 | 894 |
| `ref_tdc` edge to `dco_start` rising (ns) | 0.21 | 0.31 | 0.15 |
| `dco_start_req` falling to `dco_start` falling (ns) | 0.15 | 0.22 | 0.11 |

`tau_ps` is the ring period over 18, as if the mux path were one stage. The mux path is slower, so the TDC step is the threshold spacing from the sweep. The logic should convert the ring count to a step with the ratio of ring period to TDC step in the table, not with 18.

The phase of a threshold is positive when `div_clk` leads. The centre of code 4 is a static phase offset of the loop. Clock-to-q is measured on the bit that flips in the sweep, so it is the slow decision close to balance and the worst case of the run.

## Open points

- The DNL row needs the 10 mismatch samples at tt, which have not been run yet. One run of the bench takes 10 to 13 minutes.
- The TDC step is 35.2 ps at slow, just above the 35 ps that the jitter budget allows, and 27.2 ps at tt against the 25 ps aimed for. Part of the excess at slow is the even and odd alternation, which stretches the span of the end thresholds.
- The ring runs at 1.67 GHz at tt instead of about 2.1 GHz. The slower ring leaves more margin in the prescaler.
- The even and odd clocks make the DNL depend on how well the clock skew tracks the decision delay across corners. A StrongARM that works at both input levels would remove the skew.
