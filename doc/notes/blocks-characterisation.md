# Block characterisation for the loop model

The `blocks` bench (`benches/blocks.py`, a command bench of `signoff/igla.toml`) measures every parameter of the loop model on the transistor blocks at one corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. `characterise(setup)` returns the parameter set as a dictionary in the shared format, and the bench writes it as `blocks.json` in its run folder. `benches/make_params.py` runs the bench at tt, slow and fast through `signoff sim` and copies the results to `tests/cases/params_CORNER.json`, each with a `generated` key that names the command, the run folder and the commit. Nothing in the bench names a band or a code, so rerunning the generator is all that a change of the DCO, the bias or the DAC needs.

The loop bench imports its band search, TDC step and start delays from the same module.

## Results

Figures from the schematic, from `python3 benches/make_params.py` on commit 02872d8 (one `signoff sim signoff/igla.toml blocks --corner CORNER` run a corner). The lock codes and gains are interpolated and fitted from the points about the lock codes, and the gain is the slope over 64 codes either side.

| figure | tt | slow | fast |
|---|---|---|---|
| band and fine code for 1.0 GHz (N = 10) | 3, 909.1 | 0, 691.8 | 8, 1028.7 |
| band and fine code for 600 MHz (N = 6) | 11, 900.3 | 6, 788.1 | 15, 412.3 |
| K_DCO at 1.0 GHz (kHz per tracking LSB) | 169.0 | 121.4 | 216.2 |
| K_DCO at 600 MHz (kHz per tracking LSB) | 122.1 | 89.2 | 199.1 |
| lowest and highest frequency (MHz) | 395.1, 1503.1 | 314.0, 1133.1 | 513.5, 2053.7 |
| held-code drift (ppm/C) | 2185 | 2245 | 1938 |
| tracking carries, nominal (LSB) | 0.84 to 1.11 | 1.10 to 1.74 | 0.43 to 1.55 |
| carry 1023 to 1024, nominal (LSB) | 1.23 to 1.39 | 1.18 to 1.47 | 0.75 to 1.14 |
| DCO start delay (ps) | 514 | 647 | 426 |
| first period after the start, steady period (ps) | 1043, 1003 | 1081, 1005 | 1013, 1001 |
| divider first edge N = 6, N = 10 | 6, 10 | 6, 11 | 6, 10 |
| divider latency (ps) | 902 | 187 | 713 |
| TDC step from the ring (ps) | 26.11 | 33.79 | 19.87 |
| ring (MHz) | 1748.8 | 1351.4 | 2298.5 |
| TDC offset (ps) | 5.7 | 7.8 | 2.0 |
| thresholds 0 and 7 (steps) | 3.83, -3.62 | 3.84, -3.62 | 3.94, -3.51 |
| latch delay (ps) | 383 | 513 | 288 |
| bias start (ns) | 50.7 | 52.1 | 119.6 |
| REF_IN to ref_clk, to ref_tdc (ps) | 69, 153 | 89, 203 | 52, 120 |
| start retimer (ps) | 236 | 344 | 174 |
| CPU time of the bench (s) | 999 | 899 | 1270 |

The carry steps come from single nominal runs at one fixed time step. With a step that changed from point to point they read from 0.12 to 1.74 LSB at tt, so a single step may still be off by a few tenths of an LSB.

We compared these figures with those of the loop bench at the same corners:

- The TDC step agrees (26.1, 33.8 and 19.9 ps), since both take the ring period over 21.9.
- The loop bench's K_DCO (162.8, 102.6 and 220.2 kHz) is the mean gain from fine 256 to 1792 in its band. The gain falls along the fine scale, so the local gain at a lock code below mid-scale is higher (169.0 at fine 909 in band 3 at tt, where the table gives 159.0 kHz as the mean from 256 to 1792).
- The loop bench reads its frequencies over DCO edges 2 to 6 after its start, where the periods are short (`start_periods_s`), so it presets a lower code (888 against 909 at tt). At slow it keeps band 1 (1608) by the candidate nearest 1.0 GHz at mid-scale, while the sequencer's rule, which this bench follows, keeps band 0 at fine 692.

The bench took 15 to 21 minutes of CPU a corner in these runs. Its present cost is given under CPU time below.

## Runs

Eight ngspice runs make up a corner, at most two at a time. Each DCO point is one transient from the operating point. Its step is set from the period of the point before it, at 50 steps a DCO cycle or more, and its length from the time of its last edge in the runs before it (see CPU time). The points of a band therefore run from fine 2047 down, and the first point of a band is sized from the first point of the band before.

| run | circuit | contents |
|---|---|---|
| `sweep_low`, `sweep_high` | DCO deck, N = 10 | bands 0 to 7 and 8 to 15 at every fine point, the first point run to its steady period |
| `tdc` | TDC deck | ring and source delays, then the phase sweep |
| `local_n10` | DCO deck, N = 10 | bias start, start at the 1 GHz lock code, points about it, held code at three temperatures |
| `local_n6` | DCO deck, N = 6 | start at the 600 MHz lock code, points about it |
| `transient` | DCO deck, N = 10 | start next to the 1 GHz lock code held for 20 reference cycles, then an acquisition step of 8 codes up and back down, 5 reference cycles each, then six tracking steps of 1 that turn each tracking line on and off, 3 reference cycles each |
| `carries` | DCO deck, N = 10 | in the lock band, each segment carry of `CARRIES` and the one nearest the lock code, up and back down with the segment lines late, 3 divider cycles each |
| `carries_binary_late` | DCO deck, N = 10 | the same carries with the binary lines late |

The loop bench runs the same characterisation in a lean form: `local_n6` keeps only its start run (for the divider's first edge at N = 6), so the N = 6 lock point, its gain and its carries are left out of the loop bench's `blocks.json`. Its `carries` run holds only the carry nearest the lock code, with the segment lines late, and `carries_binary_late` is left out.

The DCO deck holds the `bias` cell, the `start_retimer` cell that raises `dco_start` on a reference edge, the DCO, the divider with a kit `inv_2` (the TDC mux input) and `inv_1` (the logic pin) on `div_clk`, and the output buffer into 200 fF. The wire estimates are those of the analog top level. `div_rst` falls before the start, as in the loop. The request and `div_rst` come through 2 kΩ, as from the logic, while the codes and enables, which stay still through a run, are plain levels.

The TDC deck holds the reference buffer fed from `REF_IN` through 100 Ω with 200 ps edges, the TDC and the prescaler, with a `clkbuf_4` on `ref_clk`, an `inv_1` on each `tdc_q`, on `dco_start` and on `presc_clk`, and an `and2_4` (the divider's output gate) driving `div_clk`.

## DCO figures

- `hz` is the steady frequency of each band at fine codes 0, 256, 1024, 1792 and 2047. Each point is read over rising edges 3 to 5 of `dco_clk` after `dco_start`, and then scaled to the steady period (see below).
- `local` holds, for N = 6 and N = 10, the lock band at codes 64 below and above the lock code, at the three codes of each tracking carry next to it, and at the three codes of the mid-scale carry. These points run at one fixed step, a 57.5th of the target period, and each is read as the slope of a least-squares line through edges 5 to 21. Single edges at that step carry about 1 ps of timing error, which over four periods reads as much as a tracking LSB (see the note on the window of the points about the lock codes).
- The lock band is the band whose interpolated code for N · 100 MHz lies nearest mid-scale, as the sequencer keeps it.
- `start_periods_s` lists the periods after a start at the N = 10 lock code, followed by the steady period. The steady period is the mean over the last divider cycle of a 24-period run, and the list ends with the last period that lies outside the spread of that cycle widened by 0.1 %.
- `start_delay_s` runs from `dco_start` to the first rising edge of `dco_clk`, both at half the supply.
- A carry step is `f(K) - f(K - 1)` over the tracking LSB, taken as an eighth of `f(K - 1) - f(K - 9)`, a span that holds one whole acquisition unit. `carry_tracking_lsb` covers the carries out of the tracking bits on both sides of each lock code and `carry_other_lsb` the carry from 1023 to 1024 in each lock band. These are nominal steps. The worst steps over mismatch from the DAC bench will replace them in `dac_carries`.
- `temp_coeff_ppm_per_c` is the change of the held N = 10 lock code from -40 to 105 C over 145 C, relative to the frequency at the corner's own temperature. The process and supplies stay those of the corner.

After a start from a held ring the first period is long and the next few are short (`start_periods_s`), so a window of the first periods reads fast, by about 1.2 % for edges 3 to 5 at tt. Long runs give the ratio of the steady frequency to the window's frequency, and every point is multiplied by that ratio, interpolated linearly in frequency between the long runs and held beyond them. The lock codes are chosen from the band table scaled by the first point of each sweep run (band 0 and band 8 at fine 2047), which runs to its steady period. The ratio changes by a few tenths of a percent between bands, so the committed table is scaled again with the start runs at the lock codes added to those two, and the points about the lock codes use the start runs alone.

## DCO transient

In the `transient` and carries runs the fine lines come from XSPICE flip-flops taken by `div_clk`, through bridges with 20 ps edges and then 2 kΩ, as the co-simulated logic drives them in the loop. Each line changes 0.5 ns after the `div_clk` edge that takes it, where the logic's outputs change in lock (0.5 ns after `ref_clk`, which leads the feedback edge by the reference buffer's 70 to 110 ps), so every change meets the DCO at the phase of its cycle that the loop gives it, about 0.6 ns before the next rising edge at 1 GHz. A code is set ahead of the edge that takes it, and a stamp flip-flop on the same edge toggles with every change, so its crossings give the instant of each change. Where a change moves both binary and segment lines, the segment lines and their complements switch 100 ps after the binary lines, the skew that the layout must keep, and the `carries_binary_late` run has the binary lines 100 ps late instead.

The transient run holds the code next to the N = 10 lock code (`held_code`, the code within 16 below it whose fine[3:0] is 3), so the acquisition step of 8 turns `fine3` on alone. The tracking steps then go from that code up by 1 and back, and down by 1, 2, 1 and 0, so that each tracking line is the highest line changed in one step up and one step down (`tracking_fineK_up`, `tracking_fineK_down`). The carries are fixed codes, so they run in the lock band at the frequency that band gives there, which the bench prints (`code_change_carryK_mhz`). Each carry is held for 3 divider cycles at the frequency that the band table gives it, so the slow codes keep as many periods as the fast ones. The figures go under `dco.transient`:

| key | definition |
|---|---|
| `cycle_s` | the reference period, the unit of the drift list |
| `start_drift` | relative frequency of each of the first 20 reference cycles after the start, against the steady period as the band table takes it (the last divider cycle of the first 24 periods); the slow-start periods are left out of cycle 0 |
| `step_codes`, `step_share` | the codes before and after the acquisition step, and the relative frequency change it gave up and down |
| `step_response` | the linear response: frequency of each of the 30 DCO periods after a code change, as a share of the settled change |
| `step_glitch` | the part of the response common to the steps up and down, as relative frequency |
| `code_changes` | every measured change: `name`, `codes` (from, to), `order` (`segments_late` or `binary_late`), `hz` (before, after), `partial_s`, `cost_s` and `glitch_s` |

Period 0 is the first whole period that begins after the change. The frequency before the acquisition step is the mean over the 20 periods ahead of it and the settled frequency the mean over the last 10 periods of the hold. Both steps slow the DCO for a few periods whichever way they go, so a plain mean of their shares reads that glitch as an overshoot. The linear response is therefore the part that changes sign with the step, and the glitch is what remains.

The phase cost of a change (`cost_s`) is the phase that the DCO gains over an instant step at the stamp's instant from the old steady frequency to the new one, in seconds at the DCO output, positive when the edges come early. It is read by `dco_transient.phase_cost` from the rising edges on both sides of the change. The edges before it, after the first 8 periods of the change before, and the edges after its own first 8 periods each get a straight line of edge time against edge number. The two lines share a curvature, which takes up the start drift, and an offset for each count of the divider, whose load moves every tenth edge alike. The cost is the new line's lead over the old one at the instant of the change. Moving the first edge used from 5 to 11 periods after the change moved a cost by at most 0.73 ps at tt and 0.45 ps at fast, the most for the first carry of the run, which follows the steepest part of the start drift.

`glitch_s` is the cost less what the linear response alone gives (`dco_transient.linear_cost`), taking the period under way at the change as ending at the old frequency, as the model runs it. The model adds it to every change of the same kind (see the note on the code-change cost). A parameter set without `dco.transient`, or whose `code_changes` lack a tracking step, an acquisition step or a carry in either direction in the nominal order, is refused by the model's reader.

The model takes the changes in the nominal order. The bench prints the drift of each cycle (`start_drift_cycleK_ppm`), the largest from the third cycle on (`start_drift_max_ppm`), every cost and glitch by name (`code_change_cost_NAME_ps`, `code_change_glitch_NAME_ps`) and the largest cost in either sign (`code_change_cost_ps`). The figures are in the note on the code-change cost.

## Divider figures

`first_edge` is the index of the last rising `dco_clk` edge, counted from 1 after `dco_start`, before the first rising edge of `div_clk`. `latency_s` is the time from that DCO edge to the `div_clk` edge. Both come from the start runs at N = 6 and N = 10, and the latency is that of N = 10. Note that where the divider's latency exceeds a DCO period, as at slow (N = 10), the index reads N + 1 and the latency is short by one period. The `div_clk` edge times are the same either way.

## TDC figures

The first transient runs the ring (`cal_en` high) and gives `ring.hz` over rising edges 5 to 15 of `ring_clk`. The TDC step is the ring period over 21.9. The same transient measures the delays from `REF_IN` to `ref_tdc` and from the `div_clk` source to `div_clk`, so that the sweep can be centred on zero phase.

After a reset the second transient walks `div_clk` upward over a grid of 48 phases from -5 to +5 steps, after three saturated cycles at +6, -6 and +6 steps. Only the 34 grid phases within 0.45 steps of an expected threshold (`TDC_EXPECTED`, taken from the parameter sets of the three corners with the offset included) are run, so the sweep takes 37 reference cycles instead of 51. It runs at `reltol=1e-4` and `trtol=1`, since looser tolerances make the bits toggle near their thresholds. The phase of a cycle is `t_div - t_ref` at the TDC pins (lag positive), and the bits are read half a reference period after the edge.

| figure | definition |
|---|---|
| `thresholds_steps` | phase below which bit K is set, relative to the offset, in TDC steps (about +3.5 for bit 0 and -3.5 for bit 7) |
| `offset_s` | the phase at code 4's centre, midway between thresholds 3 and 4 |
| `latch_delay_s` | from the `ref_tdc` edge to the last `tdc_q` crossing, on the two saturated cycles where every bit changes |
| `refbuf.ref_clk_delay_s`, `ref_tdc_delay_s` | mean delay from `REF_IN` to `ref_clk` and `ref_tdc` over the sweep |
| `retimer.delay_s` | from the `ref_tdc` edge to `dco_start`, with the request raised half a cycle before |

A threshold is placed midway between the two samples around its change, so it is known to within about a tenth of a step. The walk is set in TDC steps, so thresholds that scale with the step come out alike at every corner. Every threshold at tt, slow and fast lies at least one grid phase inside the phases run. The bench fails when the two samples around a change are not neighbours on the grid, since that threshold then lies outside the phases run and `TDC_EXPECTED` must follow it.

## Bias figure

`bias.start_s` runs from `bias_en` rising to the last instant at which the current from the `bias` cell into the DCO lies more than 2 % from its final value. The run lasts 1 µs with the DCO held by a low request, and the bench fails when the current still moves by more than 0.5 % in its last tenth.

## CPU time

Nearly all of the time goes into transient time points, and a time point of the DCO deck costs about the same at every code (some 4.6 Newton iterations, 2 to 3 ms on this machine). The time points written by each run therefore measure its cost without the noise of a shared machine. The runs below are `signoff sim signoff/igla.toml blocks --corner CORNER`, schematic, on commit 1184ae2 (before) and 726640f (after), and the lean form is `characterise(lean=True)` called on the same netlist at tt.

| run | time points, tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| band table, 80 points and 2 long runs | 32,408 | 28,372 | 32,882 | 29,413 |
| `local_n10` with the bias start | 12,309 | 10,563 | 12,341 | 10,445 |
| `local_n6` | 8,457 | 7,229 | 8,353 | 7,197 |
| `transient` | 17,519 | 17,519 | 17,821 | 17,821 |
| `tdc`, ring and sweep | 22,092 | 16,932 | 22,680 | 17,328 |
| whole bench | 92,785 | 80,615 | 94,077 | 82,204 |
| CPU time (s) | 253 | 191 | 337 | 315 |
| wall time, two runs at a time (min) | 2.4 | 1.9 | 3.4 | 3.1 |

The lean form wrote 74,991 time points at tt (182 CPU-seconds, 1.6 minutes), against about 85,900 before (the whole bench less the points about the N = 6 lock code). CPU times on this machine moved by up to 15 % between identical runs, since other work shared it.

We use two levers, and both keep every figure:

- Each band point and each point about a lock code ends 3 % after the time at which its last edge is expected. A band point takes the time of the same code in the band before, scaled by the change between the two bands at the code before, which forecast every point at tt and fast to within 1 %. A point about a lock code takes the time of the point before, lengthened by 0.04 % for each code it lies below that point and by 6 % for a change of temperature. The first points keep the rule from the period. The time step is unchanged, so every DCO waveform up to its end is the same as before.
- The TDC sweep runs 34 of its 48 grid phases (see TDC figures). Every threshold moved by at most 0.002 steps, the offset by 0.013 ps and the buffer and retimer delays by 0.02 ps at tt and fast.

Every other figure of the parameter set, at tt and at fast, is the same to the last digit as before, and the runs before the change reproduce the committed sets in `tests/cases` to the last digit at tt and fast. At slow the DCO figures are the same to the last digit as the committed set, and the thresholds moved by at most 0.003 steps (79,552 time points, against 86,087 with the TDC sweep alone shortened). The `model` bench at tt (`signoff sim signoff/igla.toml model --corner tt`, on 1184ae2 and on 28abb86) printed the same figures to the digits printed but its jitter, 9.6327 against 9.6321 ps (N = 6) and 8.6608 against 8.6612 ps (N = 10). With the DAC fault applied, the parameter set at fast changed in the same way as without it, and no run ended before its last edge.

We tried these levers and left them out:

| lever | saving | effect on the figures |
|---|---|---|
| band table over edges 3 to 4, or 2 to 4, scaled by the same long runs | about 15 % of the table | table moved by up to 0.40 % or 1.36 % at tt, more than the spread between the long runs |
| points about the lock codes over edges 3 to 7 or 4 to 8 | 9 to 18 % of those runs | carries moved by up to 1.4 LSB at tt (0.24 to 1.62) |
| the transient run's first 24 periods in place of the N = 10 start run | 1.5 % | the fine pins through 2 kΩ start the DCO 0.8 ps sooner, which moved the table by up to 0.03 %, the N = 10 lock code by 0.7 LSB and the divider latency by 1.1 ps |
| the start run in place of the held code at the corner's own temperature | 1 % | the held-code drift at fast moved from -270.0 to -267.3 ppm/C, since -40 C is an end of the slope there |
| KLU instead of the sparse solver | 4 % | a different pivot order, so no figure is the same to the last digit |

Fewer band-table points would save little. The parameter format holds five fine points in every band, and the bands that no ratio from 6 to 10 can lock in at a corner (5 of the 16 at tt) would save 10 of the 80 points.

The bench is therefore about 13 % cheaper, and well above the 7 CPU-minutes a corner that CI time needs (about 40 % of its former cost). What remains is set by the figures the model takes: the 80 table points at five periods each after a start, the 20 reference cycles of start drift and the two five-cycle code steps of the transient, the points about the lock codes, and the TDC sweep at tight tolerances.

