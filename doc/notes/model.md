# Model

The model closes the real control RTL (`igla_ctrl` and its submodules, unchanged) around real-number SystemVerilog models of the analog blocks. Icarus runs it with `iverilog -g2012` at a timescale of 1 fs, so sub-picosecond phases survive. Every block parameter comes from the block benches of one corner, and the model is only as good as those numbers.

`igla_model` (`model/igla_model.sv`) joins the blocks and the logic, and reads the corner's parameters from a flat file named by `+params=FILE`. `measure/model_params.py` writes that file from the corner's JSON parameter set. An unknown name, a garbled line or a missing value stops the run.

## Block models

| model | file | behaviour | taken from |
|---|---|---|---|
| reference buffer | `igla_refbuf_model.sv` | `ref_clk` and `ref_tdc` are `REF_IN` delayed, `ref_tdc` gated by `tdc_en` | refbuf bench delays |
| bias | `igla_bias_model.sv` | usable `start_s` after `bias_en` rises, lost at once when it falls | bias bench start time |
| start retimer | `igla_retimer_model.sv` | `dco_start` rises `delay_s` after the first `ref_tdc` edge that sees `dco_start_req`, and clears with the request | TDC bench retimer delay |
| DCO | `igla_dco_model.sv` | frequency by linear interpolation of the measured table of the band, carries, temperature, slow start, start drift, code-step response, code-change glitch | DCO bench table and local points, DAC carry bench, held-code drift, DCO transient run |
| divider | `igla_div_model.sv` | first `div_clk` edge on DCO edge K after release, then every N edges, high for N/2 | divider bench first edge and latency |
| TDC | `igla_tdc_model.sv` | each bit is the level of `div_clk` at its threshold, latched `latch_delay_s` after `ref_tdc` | TDC bench thresholds, offset, clock-to-q |
| ring and prescaler | `igla_ring_model.sv` | `presc_clk` toggles every `prescale/2` ring periods while `cal_en` and the bias are up | TDC bench ring frequency |

The DCO runs while `bias_ok`, `dco_en` and `dco_start` are all high, and holds `dco_clk` low otherwise. Its first edge comes `start_delay_s` after `dco_start`. The first periods follow the measured slow start, scaled by the ratio of each listed period to the last one, so the slow start is applied at whatever code the DCO starts from. The frequency is scaled by `1 + temp_coeff * (T - T_corner)` and by `1 + drift`, where the temperature and the drift are variables that a case sets.

Two measured transients act on top of the table. After each start the frequency is scaled by `1 + d(t)`, where `d` is the start drift of the reference cycle in which the period begins (held at its last value after the 20 measured cycles). A change of the band or fine code by `df` reaches the DCO through the linear step response `h`, so period `k` after the change runs at `f_code + (h[k] - 1) df`. Changes that overlap add, and the response of a change starts on the first rising edge after it. On top of that linear response, a change of the fine code alone shortens its first four periods by a quarter of its glitch each, the phase that the transistor DCO gains beyond the linear response (negative, so the periods lengthen, for every change measured so far). The glitch is taken from the measured code changes of its kind and direction: a carry when the segment lines move, interpolated in code between the measured carries, and otherwise the measured tracking step (only fine[2:0] move) or acquisition step whose highest changed line is nearest the change's own (see the note on the start drift and code-change cost).

Each carry of the fine DAC is placed at its worst measured step. A tracking carry sits at every code 16k + 8 and any other carry at every code 16k, and the low and high worst values alternate from one carry to the next. The seven codes above a carry share the rest of the eight LSBs, so the mean gain stays that of the table and the integral nonlinearity stays within one step. A loop locked near any code therefore meets both worst values within 16 codes. Local table points that lie on a carry (multiples of 8) are left out of the table when the flat file is written, so the measured step there is not counted twice.

The TDC bit k is the level of `div_clk` at `t_ref + offset + threshold_k * tau`, where a threshold is the lag (`t_div - t_ref` about code 4's centre, in steps) below which the bit is set. A bit is set once the rising edge has passed its threshold and cleared again after the falling edge, so a phase error beyond the high time of `div_clk` reads with the wrong sign, as the transistor line does. `tdc_q` is unknown from the reference edge until the latch delay has passed and then holds until the next decision. The TDC is clocked only with `tdc_en` high, `cal_en` low and the bias up. The model also keeps the true phase error of each sample (`phase_error_s`, the lag of the nearest `div_clk` rise less the offset), which the cases record.

## Cases

`model/tb_igla_model.sv` runs one case a run, chosen by `+case=NAME`. A failed check prints a line beginning with `FAIL`, and so does every model assertion. The run ends with a summary line, and a run without it has not finished. The cases talk to the logic through the register bus only, except that they watch the sequencer state (`ctrl.state`) to tell TRACK apart.

| case | settings | checks |
|---|---|---|
| `coldstart` | N = 6 to 10, TRACK entry delayed by 0 to 7 eighths of a reference period | lock within 15 us of the reset release, no error bit, `out_en` only after lock, N DCO edges a reference cycle, lock held 300 cycles |
| `entry_off` | cal_override with counts that put the preset 0.5 % fast | lock, N DCO edges, lock held |
| `relock` | N = 6 to 10, lock, standby, drift of +1 % or -1 % applied in standby, wake with the start offset forced to 0.1 to 1.4 ns | standby turns the blocks off, relock within 3 us, lock held |
| `step_200` to `step_291` | 2 tau reference phase step in lock, 200 to 291 reference cycles after lock in steps of 13 | lock held, response written |
| `out_of_range` | 40 MHz at N = 6, and 1.1 times the corner's fastest DCO frequency over 10 | `err_search`, no TRACK, no lock |
| `dead_ring` | ring stopped | `err_cal`, no TRACK, no lock |
| `warmup` | locked at -40 or 105 C at fine 409 or 1638, ramped to the other end and back | lock held, fine never at 0 or 2047 |
| `carry` | locked across a tracking or other carry at its low or high worst step | lock held |
| `ratio_write` | lock at one ratio, then a valid DIV_N write that lands in the state named by `+at` (logic bench only) | see below |

The start offset of a restart into TRACK is moved by lengthening the DCO start delay. An earlier offset shortens the DCO start delay, then the retimer delay, then the divider latency, each down to zero. An offset that stays out of reach by more than a quarter TDC step fails the case. At slow, 0.1 ns is 4 ps out of reach with all three at zero, so that relock starts at 0.104 ns. The warm-up ramp is compressed to 50 us each way, where the die would take milliseconds. Its rate (2.9 C a microsecond) is still slow for a loop of 3 MHz, so the case shows that the codes have the range and that lock holds, and it says nothing about thermal time constants. The warm-up and carry cases set the reference so that the loop locks at the chosen code, and skip the search through cal_override.

## Figures

`benches/model.py` runs the cases on two Icarus processes and prints:

| figure | definition |
|---|---|
| `coldstart_us` | reset release to `lock`, worst over every cold start at N = 6 to 10 |
| `coldstart_n6_us` to `coldstart_n10_us` | the same, worst at one ratio |
| `relock_us` | the register write that clears standby to `lock`, worst over N = 6 to 10, both drifts and every offset |
| `relock_n6_us` to `relock_n10_us` | the same, worst at one ratio |
| `search_error` | 1 when both error references raised `err_search` and never reached TRACK |
| `bandwidth_n6_mhz` to `bandwidth_n10_mhz` | -3 dB point of the sampled loop (`measure/sampled_loop.py`) with two cycles of latency, alpha from the KP register, the model's DCO gain about the lock code (64 codes wide, so carries cancel) and tau, from the cold start at entry phase 0 at that ratio |
| `bandwidth_mhz` | the ratio's bandwidth with the least margin to either limit of the row, over N = 6 to 10 |
| `step_error_pct` | largest difference between the mean response of the eight 2 tau steps and the mean of their sampled loops (same latency, each at its own alpha) up to the first zero crossing, in percent of the step (above 25 % it counts as a failure, since the dead zone alone allows half a step) |
| `step_error_single_max_pct` | the same for each step alone, the worst of the eight; printed and not judged, since one step moves with the TDC's quantisation and the limit cycle at its instant |
| `failures`, `cases` | failed checks over all cases (plus a failed step comparison), and the number of cases |
| `jitter_rms_ps` | from the noise budget, with the locked TDC error series of the N = 6 and 10 cold starts |

A figure that some case could not give (a cold start that never locked, for example) is left out with its reason on stderr, so its row fails rather than passing on the other cases. A run that does not compile or finish, or a garbled log, stops the bench with a non-zero exit.

A cold start at N = 10 takes about 0.5 s of CPU in Icarus up to lock, and 11 s with the 20000-cycle series behind it.

The locked phase error series (`tdc_error_n6.txt`, `tdc_error_n10.txt`, one value a reference cycle in seconds, 20000 cycles, so the 10 kHz edge of the jitter band is resolved twice over) and the step response (`step_response.txt`, with `step_sample` and `tau_s` in its header) are written to the run folder.

## Logic bench

`benches/logic.py` (bench `logic`, no corners) closes the logic around the model with the committed parameter sets `tests/cases/params_tt.json`, `params_slow.json` and `params_fast.json`, and fails when one of them is missing. At each corner it runs cold starts at N = 10 and at N = 6 with the entry half a period late, the entry 0.5 % off, relock at +1 % with a 1.4 ns offset and at -1 % with 0.1 ns and after a warming drift, both error references, the dead ring and eleven DIV_N writes. It then runs the Icarus reset test `tests/rtl/tb_reset.sv` and the decode pattern test `tests/rtl/tb_patterns.sv`, and prints `failures`, `cases` and `reset_unknowns`.

Each DIV_N write case (`ratio_write`) first locks at one ratio, brings the sequencer to the state named by `+at`, writes the new ratio and checks that the write landed in that state. From then on the testbench logs every change of the sequencer state and of the ratio in use, sampled on the falling edge of `ref_clk`. The writes are 10 to 6 and 6 to 9:

| `+at` | ratios | checks after the write |
|---|---|---|
| `track` | 10 to 6, 6 to 9 | `lock` low within 4 cycles, `out_en` low before `dco_en`, `dco_start_req` or `div_rst` stops a block, the new ratio first used in SEARCH with no state but TRACK before it, within 4 cycles |
| `standby` | 10 to 6, 6 to 9 | STANDBY held for 100 cycles with every block off. After the wake, only WAKE or BIAS before SEARCH at the new ratio, which comes at least 31 cycles after the wake |
| `bias`, `wake` | 6 to 9, 10 to 6 | only BIAS or WAKE before SEARCH at the new ratio, at least 31 cycles after the state was entered |
| `search`, `gain`, `kp` | 6 to 9, 10 to 6, 6 to 9 | SEARCH at the new ratio within 4 cycles, with no other state before it |
| `override` | 10 to 6, 6 to 9 | under cal_override: `lock` and `out_en` as for `track`, `err_cal` high 600 cycles later, no START or TRACK and no lock until BAND_OVR, GAIN_LOW and GAIN_HIGH of the new ratio are written. Enable is cleared and set again only if the sequencer waits in HALT |

Every case then checks lock at the new ratio within 3000 cycles, `div_n` equal to the new ratio, N DCO edges a reference cycle, no error bit, `out_en` not raised before that lock, and lock held 300 cycles. The case prints `ratio_lock_us`, from the write (from the wake in STANDBY, from the last count written under the override) to lock. On the RTL of commit 1184ae2, before the DIV_N change, every case but `bias` failed at tt, since a write was taken only at the next search.

## Results

Figures at tt from `signoff sim signoff/igla.toml model --corner tt`: the model, with parameters that the blocks bench measured on the schematic blocks in the same run. The jitter figure is an estimate of the noise budget.

| figure | value |
|---|---|
| `coldstart_us` | 9.61 |
| `relock_us` | 1.37 |
| `bandwidth_mhz` (N = 6, N = 10) | 2.81, 3.38 |
| `step_error_pct` | 13.5 |
| `search_error` | 0 |
| `failures`, `cases` | 11, 45 |
| `jitter_rms_ps` (N = 6, N = 10) | 38.2, 30.8 |
| CPU time of the bench, blocks and noise budget included (min) | 24.2 |
| CPU time of the 45 cases alone (s) | 106 |

The eleven failures are the two error references (four lines, see "Model: the error references raise err_cal, not err_search") and the four warm-ups (seven lines, see "Model: warm-up in lock fails at the measured temperature coefficient"). The bandwidth is lowest at N = 6 because the loop there locks where the DCO gain is 8 % below the band average that the GAIN counts measure.

The cases alone, on the committed parameter sets of each corner, with the RTL of commit 659aee2 (raw capture, acquisition gear factors 2 and 8 with no bound, SAT_WEIGHT 5, short GAIN counts, DIV_N writes, preset and Kp corrected for the DCO's curvature) and two cycles of latency in the sampled loop (`python3 benches/model.py --params tests/cases/params_CORNER.json`, model, 133 cases, no noise budget):

| figure | tt | slow | fast |
|---|---|---|---|
| `coldstart_us` | 14.23 | 14.04 | 14.54 |
| `coldstart_n6_us` to `coldstart_n10_us` | 14.23, 12.60, 12.21, 12.78, 12.46 | 12.12, 12.42, 12.21, 14.04, 12.02 | 13.10, 12.86, 14.54, 12.94, 12.80 |
| `relock_us` | 2.34 | 1.81 | 2.80 |
| `relock_n6_us` to `relock_n10_us` | 2.19, 2.03, 1.94, 2.34, 2.12 | 1.72, 1.79, 1.75, 1.77, 1.81 | 2.80, 2.30, 2.70, 2.28, 2.46 |
| `bandwidth_n6_mhz` to `bandwidth_n10_mhz` | 3.05, 3.42, 3.22, 3.58, 3.09 | 3.19, 2.73, 2.87, 2.96, 2.96 | 2.72, 3.39, 2.68, 3.47, 3.00 |
| `bandwidth_mhz` | 3.58 | 2.73 | 2.68 |
| `step_error_pct` (one cycle of latency in its place) | 24.9 (24.0) | 15.8 (14.9) | 3.4 (10.0) |
| `search_error` | 1 | 1 | 1 |
| `failures` | 0 | 0 | 0 |
| CPU time of the cases (s) | 251 | 279 | 251 |

Every case passes at every corner. The margins are small in three places: the worst cold start is 0.46 us inside the 15 us allowed, the relock at fast 0.20 us inside 3 us, and `step_error_pct` at tt 0.1 % inside the 25 % that counts as a failure (see the note on the step comparison and the settling tail). The note on the cases at every ratio gives the figures at each RTL commit of the merge.

The logic bench (`python3 benches/logic.py`, model, committed parameter sets, RTL of 659aee2) ran 60 closed-loop cases and the pattern test (`cases = 61`) and gave 4 failures, and `reset_unknowns = 0`. Every DIV_N write case passed at every corner, as it did from 08a998d on. The failures are `relock_warmed` at tt and fast (lock lost during the 3 % drift in lock, then no relock). On the RTL before the DIV_N change (1184ae2), every DIV_N write case but `bias` failed at tt.

The hand-made typical set (`tests/cases/params_tt_hand.json`) stands in for the measured sets in the tests. Its temperature coefficient (276 ppm per C), carries (0.75 to 1.25 and 0 to 2 LSB), slow start, bias start time and divider latency are the plan's targets, not measurements. On it the model gives a cold start of 9.82 us, a relock of 1.33 us and a bandwidth of 3.13 MHz, with the same two error-reference failures.
