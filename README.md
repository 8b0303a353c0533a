# IGLA

IGLA is an integer-N all-digital PLL for the general clock of a SKY130 system on chip. It multiplies a 100 MHz reference by N = 6 to 10 and gives 600 MHz to 1.0 GHz from a three-stage current-starved ring DCO, at 1.8 V ± 5 % from -40 to 105 °C.

The phase detector is a single-latch TDC: the divided clock runs down an inverter line of eight taps, and eight StrongARM flip-flops with NAND set-reset latches sample the taps on the reference edge. Closed through a multiplexer that adds one inversion, the same line becomes a ring whose period, divided by 32 in a TSPC prescaler, gives the TDC step in seconds. The logic (SystemVerilog on sky130_fd_sc_hd, clocked by the reference) searches the band of a 4-bit cap_mim_m3_1 bank, counts the ring and the DCO gain to compute its own loop gain, then decodes the TDC code and runs a proportional-integral filter on an 11-bit current DAC. The DAC is 2048 equal fingers, each steered between the ring's mirror and a dump node held at the mirror's voltage, and the logic drives it with six binary lines and 31 thermometer segments, each with its complement. A small register block gives the ratio, standby, overrides and status.

```
REF_IN ─[refbuf]──┬──────────────── ref_clk (logic clock, always on) ──────┐
                  └ ref_tdc (gated) ─[replica]─ clk of 8 x (StrongARM + SR latch)
                                  │                   ▲ taps t0..t8       │ tdc_q, captured on
div_clk ─[ring mux]─[ inverter line, 8 taps ]─────────┘                   │ the falling edge
   ▲        ▲ cal: mux feeds ~t8 back ─[prescaler /32]─ presc_clk ──┐     ▼
   │        │                                                       ▼  igla_ctrl (SystemVerilog)
   │     start retimer (ref_tdc) ◀─ dco_start_req ───────────────── decode, PI filter, lock
   │        ▼                      band[3:0], 37 fine lines and complements
[divider 2/3 x3 + ext] ◀─ dco_clk ─[DCO 3-stage ring, VDDA]◀──────────┘   bias_en, tdc_en, cal_en
                              │                                [bias, res_high_po, VDDA] ─ ibias
                              └─[outbuf, glitch-free gate]── CLK_OUT (200 fF)
```

## Results

Every figure below comes from the schematic, from the extracted layout of the drawn TDC core (the one drawn cell, simulated extracted in every bench), or from the model fitted to them, at the corners of the specification: tt (1.80 V, 27 °C), slow (ss, 1.71 V, 105 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). Unless a table says otherwise, its run is the last whole `signoff run signoff/igla.toml`, made by `.ci/run` in a fresh clone of commit 6394a20 (called "the CI run" below; the commit after it changes time-outs and documents only). Random jitter and phase noise are estimates.

### Loop at N = 10 (bench `loop`, two-run form)

The settling run is the model (below) around the real RTL, with its DCO measured about the lock code at the corner, its start drift and its code-step response. The check is every block as transistors with the RTL co-simulated, ten reference cycles started in lock with a 2 tau reference step, and the comparison is the model run from the check's measured start. The transistor runs load the counts that the blocks give at the corner into the registers as the reset releases, and the RTL computes Kp from them.

| figure | tt | slow | fast |
|---|---|---|---|
| band and lock code (block characterisation) | 3, 1060.9 | 0, 1269.3 | 8, 897.3 |
| ring count, gain counts, Kp code of the check | 136, 222/280, 122 | 106, 225/268, 225 | 173, 221/294, 73 |
| TDC step (ps), local K_DCO (kHz per LSB) | 26.85, 146.7 | 34.59, 99.35 | 21.06, 194.7 |
| settling run (model): lock after the start (cycles), 2 tau step settled (ns), mean error at the end (ps) | 68, 90, 14.55 | 108, 90, 17.40 | 61, 90, 13.25 |
| first transistor run: error at the preset (ppm), lag of the first feedback edge (ps) | 2022, 645.7 | 3597, 1158.7 | 3603, 311.9 |
| check: start code, start error (ppm), start phase (ps) | 1053, -32, -2.8 | 1258, 28, -6.5 | 891, -94, -3.0 |
| check: TDC codes, one a cycle | 4 4 6 6 6 5 4 4 3 3 | 4 4 6 6 6 6 5 4 3 2 | 4 4 6 6 6 5 4 3 3 2 |
| check: error after the step and at the end (ps) | -56.1, 31.9 | -75.6, 56.1 | -43.2, 33.4 |
| model: error after the step and at the end (ps) | -55.2, 42.8 | -74.8, 36.2 | -43.4, 34.6 |
| check: DCO edges in every divider period | 10 | 10 | 10 |
| check: fine code before and after the step's first update, at the end | 1053 to 1038, 1051.9 | 1258 to 1230, 1253.9 | 891 to 882, 890.0 |
| `model_error_pct` (limit 20) | 19.9 | 29.8 | 5.2 |
| `lock` | 1 | 1 | 1 |
| analog power over the check's last 3 cycles, `CLK_OUT` still gated (mW) | 4.430 | 3.467 | 5.787 |

The table comes from the CI run of commit 093e0c8 (schematic blocks with the extracted TDC core; the settling and comparison runs are the model). The transistor loop locks at every corner. At slow the model does not follow the check within the agreement row: both fall by about 75 ps on the step, but the transistor loop then overshoots to 56.1 ps at the end of the check while the model reaches 36.2 ps (29.8 % of the response's peak against the 20 % limit). At tt the model ends 10.9 ps above the check, 19.9 % against the same limit, so a small change of either loop can move it across. The drawn core's hysteresis and its ring-to-step ratio, which the model does not carry yet, are the first suspects, and the row stands in `signoff/pending`.

### Model (bench `model`)

The model is the real RTL around real-number SystemVerilog block models whose parameters the bench measures on the transistor blocks at the corner in the same run. Its 141 cases a corner are cold starts at every ratio from 6 to 10 with the TRACK entry phase swept over a reference period in eighths, TRACK entered 0.5 % off, relocks at every ratio after ±1 % drift over start offsets of 0.1 to 1.4 ns, a relock after a standby of two refresh periods, the 2 tau step at eight instants after lock, both error references, a dead ring, warm-ups from -40 to 105 °C and back, and the worst carries crossed in lock. Every cold start is held to 15 µs and every relock to 3 µs as a check of its own. Every relock wakes on the DAC's gates as the transistor DCO finds them after the longest standby (below), so a standby of any length is covered.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start to lock, worst over every ratio (µs) | 14.69 (N = 6) | 14.87 (N = 9) | 14.17 (N = 8) | at most 15 |
| cold start, worst at N = 6, 7, 8, 9, 10 (µs) | 14.69, 13.40, 13.08, 13.56, 13.15 | 12.96, 13.19, 13.02, 14.87, 13.80 | 14.09, 13.77, 14.17, 13.69, 13.55 | |
| relock after 1 % drift, on the wake from held gates, worst over every ratio (µs) | 2.06 | 1.98 | 2.68 | at most 3 (stretch 1.5) |
| bandwidth at N = 6 and 10 (MHz); the figures at N = 7 to 9 are withdrawn (below) | 3.15, 3.19 | 3.14, 2.98 | 2.85, 3.06 | 2.5 to 4.0 |
| simulated 2 tau step against the sampled loop of two cycles of latency, mean of eight steps; worst single step, not judged (%) | 10.5; 24.4 | 11.2; 41.5 | 8.9; 25.6 | a check at 25 on the mean |
| search error with both error references | 1 | 1 | 1 | 1 |
| cases, failed checks | 141, 0 | 141, 0 | 141, 0 | at least 6, 0 |
| integrated jitter at N = 6 and N = 10, estimate (ps rms) | 10.63, 9.72 | 14.07, 13.17 | 12.06, 10.08 | at most 15 (stretch 12) |

Every column comes from the CI run of commit 093e0c8 (schematic blocks with the extracted TDC core, model), which gave every figure of the CI run of commit 4897ab1 again. At N = 7 to 9 the model bench takes the DCO's local gain from its table, which holds fine 0, 256, 1024, 1792 and 2047 and points about the N = 6 and N = 10 lock codes only, so the gain there is the slope of a chord and not the local gain about that ratio's lock code, and the bandwidths at those ratios are not given. The bandwidth row's judged figure is the worst over every ratio, and at each corner it falls at one of N = 7 to 9 (3.63, 2.78 and 2.69 MHz at tt, slow and fast), so it rests on the same chords. Each relock wakes on the error measured on transistors after a standby of 1.31 ms with the refresh, 187, 3264 and 213 ppm at its worst at tt, slow and fast (the DAC table below), and the relock after two refresh periods is among the cases. Lock counts only codes near zero after the acquisition gear, so a cold start at N = 6 entered half a period late at tt no longer declares lock in the gear's last swing, and the 2 tau step is judged on the mean of eight steps, since one step moves by tens of percent with the instant (note on a lock declared in the acquisition gear). On the extracted TDC core the jitter estimate misses the stretch limit of 12 ps at slow and fast.

The DCO's frequency is a concave function of the fine code, so a straight line through the counts at fine 256 and 1792 put the preset up to about 100 codes above the lock code, and Kp from the average gain lay 0.88 to 1.16 times off the local gain away from mid-scale. The sequencer now lowers the interpolated place q by (q (1536 - q) 5) >> 15 and scales Kp by (12544 + 5 q) / 16384, which left the preset within about 30 codes and alpha within 0.096 to 0.110 at every ratio (model bench on the committed parameter sets, `--params`, outside CI on commit 97c6e8e). GAIN chooses the band on 64-cycle counts and makes the 256-cycle counts once on the band kept, so a band move costs 172 cycles instead of 557 (`tb_ctrl`), at the price of about 2 µs on every cold start. A cold enable now waits 96 reference cycles more in BIAS, while the steered DAC's held gates charge from zero, and that 0.96 µs leaves the cold start at N = 9 at slow (a band move) at 14.87 µs, 0.13 µs inside its limit (it was 15.14 µs on the schematic TDC core). A cold-enable input from the logic that joins the gate filters at once would let the gates charge in about 0.5 µs and give the time back. The worst cold starts are TRACK entries half a reference period late, a phase that the synchronous restart does not produce (the transistor runs land the first feedback edge 0.3 to 1.2 ns late). The 32-cycle bound on the acquisition gear is built but off, since with two cycles of latency every bound from 32 to 128 cycles cut short such late entries.

The jitter estimate comes from the ring's impulse sensitivity function (charge kicks on the transistor DCO), device noise from `.noise` at twelve bias points of the cycle, the TDC limit cycle from the model's own locked series, a reference floor of -150 dBc/Hz assumed, and the loop's transfer with the calibrated gains and two cycles of latency. With the steered DAC the control diode is four times wider at the same current density, so a charge on `vp` moves the tails a quarter as much, and the stretch jitter of 12 ps was met at every corner on the schematic TDC core (it was missed at slow and fast with the binary DAC). A phase-noise plot by source from the `dac_noise` run at tt (outside CI, commit bdef08f) is in `doc/plots/phase_noise.png`, written by `benches/plot_noise.py`.

### Logic (bench `logic`)

The self-checking bench closes the RTL around the model with the committed parameter sets of all three corners (`tests/cases/params_*.json`, written by `benches/make_params.py` on commits 93e313c and b049797, whose circuits are the present ones but for the width of the DAC's source-switch fingers, the same total width). Each corner runs 20 cases, among them a dead ring, both error references and eleven DIV_N writes (in TRACK, STANDBY, BIAS, WAKE, SEARCH, GAIN and KP, and under the calibration override), and a directed testbench feeds every one of the 256 patterns of `tdc_q`, and late bits, in both gears and checks that each gives one code and a fine code within one code's step of its neighbours. Of the 61 cases, `relock_warmed` fails at tt and fast (4 failed checks): lock is lost while the DCO drifts 3 % in 1000 reference cycles before the standby, a ramp that the tracking integral with two cycles of latency does not follow within the TDC's range, while the same case with 2 % passes. The row is listed in `signoff/pending`. The Icarus reset test found 0 unknown outputs. The DCO model forms the fine code from the 74 DAC lines and fails a case on a broken thermometer code or complement, and `tb_lines` checks the lines of every code against the fine register at every clock edge. Yosys maps the logic onto sky130_fd_sc_hd in 4,469 cells, 731 of them flip-flops, with no latch (the synthesis test of pytest, typical Liberty, on commit 9ced93c; 4,243 before the DAC lines).

The planted logic fault (standby reloads the filter from the calibration preset) cannot be judged while the logic bench fails without it, so it stands in `signoff/pending` too. A second planted fault draws the DAC's `fine5` element with the size of `fine4` (`tests/faults/dac_fine5_weight.patch`, 16 fingers instead of 32), and its [[fault]] entry is aimed at the model's failed-checks row (`model_checks`).

### Blocks

DCO loaded by the divider at N = 10 and the output buffer into 200 fF, all 16 bands at fine 0 and 2047 (bench `dco`, the CI run).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 360.8 | 246.4 | 546.6 | at most 600 |
| highest frequency, band 0 fine 2047 (MHz) | 1529.0 | 1067.9 | 2236.8 | at least 1000 |
| smallest overlap of adjacent bands (%) | 58.9 | 48.3 | 65.5 | at least 10 |
| smallest overlap of adjacent acquisition windows (%) | 29.6 | 11.7 | 41.2 | |
| largest tracking LSB (ppm of f) | 180 | 156 | 202 | plan 150 |
| smallest fine span (% of band centre) | 27.1 | 23.6 | 29.2 | plan 25 |
| held-code drift from -40 to 105 °C, worst band (% of f) | 1.12 | 4.08 | 4.21 | project row, at most 4 |
| bias start into the DAC, worst of three loads (ns) | 127.5 | 170.9 | 89.0 | project row `bias_start_dac`, at most 300 |

The bias is shaped against the ring's temperature drift: its current falls from 31.3 to 27.0 µA from -40 to 105 °C at tt (bench `bias`, run once outside CI on commit e78cfab, schematic). Its start-up loop, which had a phase margin of -20° and oscillated at 59 MHz, is compensated by a resistor and two MIM capacitors (74 to 85° of margin in a loop-gain AC run of the bias alone at the three corners, outside CI, schematic), and the `bias_start` bench settles it with the DAC as its load, the DCO stopped, running and disabled. With the held off plates and the steered DAC the drift is 1.12 % at tt but 4.09 % at slow and 4.22 % at fast, because the ring's own temperature rise changes with process and supply (notes on the bias under `doc/notes/`, the third recorded attempt in the note on the drift). The `dco` bench at the four crossings (`make crossings`, outside CI on commit 75fd811, schematic) gave:

| crossing | lowest, highest frequency (MHz) | band overlap, window overlap (%) | tracking LSB (ppm) | fine span (%) | drift (%) |
|---|---|---|---|---|---|
| slow, -40 °C | 231.9, 1055.6 | 60.0, 29.9 | 175 | 30.2 | 4.10 |
| fast, 1.71 V, 105 °C | 473.2, 1825.8 | 55.5, 25.6 | 180 | 22.7 | 1.70 |
| slow, low R and C | 399.2, 1313.0 | 49.0, 13.7 | 123 | 18.1 | 2.52 |
| fast, high R and C | 328.8, 1784.6 | 62.8, 35.8 | 235 | 35.5 | 3.45 |

The range rows hold at every crossing, and the drift misses 4 % at slow and -40 °C, as at the slow corner. On commit e78cfab the bias bench and the divider at the top frequency held at every corner and crossing run. The other blocks' crossing benches were run on the first shaped bias, before its compensation.

The fine DAC is 2048 equal fingers of 0.42/14 um at about 180 nA, each steered either into the control diode `vp` or into a dump node that a servo holds at the voltage of `vp`, so a code change moves current between two nodes at the same voltage. The logic drives every element from a flip-flop as a complementary pair: `fine[2:0]` switch 1, 2 and 4 fingers of one unit of eight, `fine[5:3]` switch 1, 2 and 4 units, and 31 segments of 64 fingers follow thermometer lines decoded in the RTL. The finger and base gates are held through standby, so a wake starts on the gates it stopped on, and BIAS waits 96 reference cycles more after a cold enable, while the gates charge from zero. At 105 °C the held gates droop by junction leakage, so while codes are kept STANDBY turns the bias and the DAC on, with the DCO stopped, for 160 of every 65536 reference cycles, and the diodes take the gates back. A wake then never runs on gates that drooped for more than 655 µs, whatever the length of the standby. The refresh adds about 3.3 µA to the standby current at tt, an estimate from the operating point with the DCO stopped (1.35 mA for 1.6 µs), beside 4.64 µA of the reference buffer with `tdc_en` low (`refbuf` at tt, outside CI, commit 53c8d91) (notes on the steered DAC and on the gates held through standby).

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| tracking steps, worst distance from 1 LSB, 10 mismatch samples | 0.077 | | | `dac_carry`, the CI run (project row, at most 0.25) |
| other carries, 10 mismatch samples (LSB) | 0.61 to 1.51 | | | same (project rows, 0 to 2) |
| dump node against `vp` at fine 0, 256, 1024, 1792, 2047 (mV) | -1.53, -1.41, -0.98, -0.28, +0.17 | | | `dac_start` on commit 93e313c |
| start drift from the third reference cycle (ppm, target 100) | 12.5 | 17.8 | 46.6 | block characterisation of the `model` bench, the CI run |
| wake after 3 us of standby, worst from the third cycle (ppm) | 67 | 65 | | `dac_wake` on commit 9c4b5ae |
| wake after 1.31 ms of standby (a whole refresh period), largest error of cycles 3 to 10 (ppm, project row `wake_loss`, at most 5000) | 187 | 3264 | 213 | block characterisation of the `model` bench, the CI runs of commits 4897ab1 and 093e0c8 |
| code-change cost, worst (ps, target 2) | 5.25 | 6.51 | 4.54 | `blocks` at tt on commit d921c8a; slow and fast from the model bench of the CI run of commit 83a9821 (the model bench no longer runs the carries with the binary lines late) |
| tracking and acquisition steps (ps) | within 0.8 | within 1.0 | -1.96 to +2.58 | `blocks` on commit 0c3d955 |

Every carry still loses or gains 2.5 to 6.5 ps of phase (worst at and above mid-scale, and with the binary lines late), against the plan's 2 ps, so `dco_code_step` stays in `signoff/pending`. The model carries each kind of change's measured glitch, and with the quiet DCO it follows the transistor check within the agreement row at every corner. The DCO draws about 1.73 mA from VDDA near 1.0 GHz at tt (3.25 mW with its buffer, `dco` bench on commit 0c7acc9), against 0.87 mA with the binary DAC, for four times the DAC current, the follower and the servo, above the plan's 3.0 mW.

### TDC core, drawn

The TDC core (`tdc_core`: the inverter line, the ring mux, the eight StrongARM stages with a dummy stage on t0 and t8, and the last drivers of the even and odd clocks on matched spines) is drawn by one Magic script, `layout/tdc_core.tcl` (`make gds`), and signed off by `signoff/tdc.toml`: 104.10 x 49.96 um, 5,201 um2 (`tdc_core.area_um2`), DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched (279 devices, 23 ports), and the capacitance extraction simulated in every bench of both configurations. The inner taps carry 7.55 to 7.57 fF of wire, t0 7.88 fF, t4 10.07 fF and t8 11.84 fF. The planted layout fault (stage 3 drawn with its inputs crossed, `tests/faults/strongarm_crossed.patch`) fails LVS. The picture is `doc/plots/tdc_core_layout.png`, drawn from the built GDS by `layout/plot_layout.py` (`make layout-plot`).

![TDC core layout](doc/plots/tdc_core_layout.png)

TDC bench (`benches/tdc.sp`, nominal devices, each threshold searched from both sides) on three netlists: the schematic of the first sizes (line 2.5/5 um, no wire, bench `tdc_nominal` on commit 917c3c9), the schematic of the present sizes with no wire (`signoff sim signoff/tdc.toml tdc --schematic`, outside CI on commit 67ec4f3), and the drawn core, extracted (`tdc` of `signoff/tdc.toml`, the CI run). The search starts from brackets about the drawn core's thresholds; on the present schematic, which has no wire and is faster, it lost thresholds 3 at tt and 7 at fast outside its brackets, so those two runs gave no figures.

| figure | first schematic tt, slow, fast | present schematic tt, slow, fast | extracted tt, slow, fast |
|---|---|---|---|
| TDC step (ps) | 25.57, 33.12, 19.63 | -, 32.03, - | 27.86, 35.62, 22.16 |
| ring frequency (MHz) | 1731.4 at tt | 1901.4, 1490.7, 2432.1 | 1659.4, 1291.0, 2108.2 |
| ring period over TDC step | 22.59 at tt | -, 20.95, - | 21.63, 21.74, 21.41 |
| largest DNL, leading side (LSB) | 0.106, 0.121, 0.137 | -, 0.401, - | 0.241, 0.207, 0.247 (row `tdc_dnl_drawn`, at most 0.5) |
| largest DNL, lagging side (LSB) | | -, 0.461, - | 0.210, 0.188, 0.213 |
| latest bit change after the reference edge (ns) | 0.62, 0.87, 0.46 | -, 0.94, - | 0.97, 1.39, 0.75 |

On the extracted core the lagging thresholds lie 0.08 to 0.12 LSB earlier than the leading ones, the centre of code 4 lies 51.9, 70.7 and 39.4 ps behind zero phase, the search draws 371, 363 and 386 uA and the calibration ring 1283, 969 and 1684 uA, and the prescaler gives 51.85, 40.35 and 65.88 MHz (ratio 32). The odd clock's driver was sized on the extracted spines, which is why the present schematic, with no wire on them, is less linear than the drawn core. The logic converts the ring count to TDC steps with 1379/64 = 21.55, within 0.9 % of the extracted ratios; the block characterisation and the committed parameter sets still use 21.9, the schematic's (`model_ring_steps` in `signoff/pending`). Over 10 mismatch samples at tt on the extracted core (`tdc`, the CI run) the largest DNL is 0.336 LSB against the row's 0.5.

The TDC benches search each threshold from its expected phase, a fraction of the ring period, in four rounds of nine cycles, and reopen the bracket when a threshold lies beyond a bound that no cycle has confirmed (note on the TDC threshold search). The latest bit change is the last change of any bit after the reference edge over the search's cycles, with the divider's falling edge 5.2 ns after its rise; each stage commits early, so it lies within 1.4 ns at every corner and leaves the logic's first capture stage more than 3 ns to resolve (note on code bits that settled late).

### CPU time of the benches in the CI run

The last whole CI run (`.ci/run` in a fresh clone of commit 6394a20, empty HOME, 8 cores) took 111.6 minutes and 744 CPU-minutes and ended in SIGNOFF OPEN, every failed row being in `signoff/pending`; the TDC core's run ended in SIGNOFF PASS. It gave every figure of the CI run of commit 093e0c8, the same decks, which took 90.1 minutes and 593 CPU-minutes on the same machine earlier: the loop benches' transistor runs took 11 to 23 % more CPU time the second time, and the whole run 25 % more. The model and loop benches of a corner share the block runs that both make (the two halves of the band table, the TDC sweep, the DCO transient and the points about the N = 10 lock code): whichever bench asks first runs the deck, and the other waits and copies its output. The CI run of commit 4897ab1, which made every such run twice, took 112.1 minutes and 723 CPU-minutes. The loop benches start when a `dco` run ends, 10 to 26 minutes in, and are the longest path: their first transistor run (1,366 to 1,698 CPU-seconds over both runs, 37 to 45 minutes of wall time beside the model benches) and then their check (1,874 to 2,288 CPU-seconds, 33 to 39 minutes). The run lies within 10 minutes of CI's 120-minute limit on the slower of the two, far past the 40 minutes and 200 CPU-minutes that CI aims at (note on the CI time with the drawn TDC core). Wall times of each bench in the two runs (093e0c8; 6394a20), from its first to its last file, and each bench's time-out as it is now:

| bench | tt | slow | fast | time-out (minutes) |
|---|---|---|---|---|
| `dco` (minutes) | 12.4; 20.2 | 9.8; 15.1 | 16.5; 25.9 | 45 |
| `tdc`, each of 10 mismatch samples at tt (minutes) | 4.0 to 6.4; 5.0 to 7.4 | | | 20 |
| `tdc` of `signoff/tdc.toml`, its ngspice run (minutes) | 27.3; 34.4 | 9.2; 13.9 | 14.6; 19.7 | 45 |
| `bias_start` (minutes) | 7.5; 9.8 | 7.4; 10.2 | 7.9; 9.3 | 30 |
| `dac_carry`, each of 10 mismatch samples at tt (minutes) | 1.0 to 1.5; 1.1 to 1.5 | | | 30 |
| `model` (minutes) | 47.0; 60.9 | 43.8; 57.2 | 54.0; 69.7 | 90 |
| `loop` (minutes) | 70.1; 82.6 | 67.5; 79.0 | 68.3; 79.5 | 105 |
| `loop`, CPU seconds of its own runs | 4,054; 4,731 | 3,863; 4,470 | 4,235; 4,994 | |
| `model`, CPU seconds of its ngspice block runs and its cases, 6394a20 only | 4,546 | 3,769 | 5,873 | |
| `logic` (minutes, all corners) | 0.7; 0.9 | | | 10 |

The time-outs of the `dco` bench, the loop bench and the TDC core's bench were 30, 90 and 30 minutes in both runs. The model bench's CPU time is the sum of the CPU times that its block runs recorded (`shared_runs/*/done.json`) and its cases' `cpu_s`; its two noise budgets and the `dco`, `tdc`, `bias_start`, `dac_carry` and `logic` benches and the TDC core's run report no CPU time, and with pytest and the builds they make up the remaining 16,252 CPU-seconds of the run's 44,635 (user and system time from `/usr/bin/time` around `.ci/run`). Of the loop bench's CPU time at tt in the run of commit 093e0c8, the first transistor run took 1,393 s and the check 1,950 s, each 193 and 202 reference cycles from the bias enable with the DCO started on cycle 190, the points about the N = 10 lock code 471 s (the model bench waited on this run and copied it) and the carries 199 s; the band table (553 s), the TDC sweep (167 s) and the DCO transient (851 s) were the model bench's runs.

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and the design failures met on the way are in `doc/notes/`.

## Sign-off

The project's sign-off is `signoff`, a command that comes with the design machine (`signoff help`). The project needs it, and no registry serves it. It runs every bench of `signoff/igla.toml` at the locked corners and holds each figure to the specification's limits in `signoff/igla.limits.toml`, a locked copy that is never edited here. The drawn TDC core has a configuration of its own, `signoff/tdc.toml` (kind analog, limits in the locked `signoff/tdc.limits.toml`), which runs DRC with the kit's KLayout deck and Magic's full rules, LVS, the capacitance extraction and the core's own TDC bench at every corner; `signoff/igla.toml` simulates the same extracted core in every bench. `make test` runs both, shows the TDC core's report first, and fails if either fails. The last line of each report is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which CI prints.

## Registers

The register block sits on an APB-like bus clocked by the reference (`psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[15:0]`, `prdata[15:0]`): a setup cycle, then an access cycle with no wait states. The PLL starts by itself after reset at N = 10.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] enable, [1] standby, [2] band override, [3] fine override, [4] calibration override (use the counts written in 0x7 to 0x9 and skip SEARCH and GAIN) | 0x0001 |
| 0x1 | DIV_N | rw | [3:0] N; a value outside 6 to 10 is refused, the register keeps its value and STATUS.err_ratio is set. A valid write while enabled drops `lock` and restarts the search at the new ratio (see below) | 10 |
| 0x2 | BAND_OVR | rw | [3:0] | 0 |
| 0x3 | FINE_OVR | rw | [10:0] | 0 |
| 0x4 | STATUS | r, bits 5 and 8 write 1 to clear | [3:0] state (0 IDLE, 1 BIAS, 2 SEARCH, 3 GAIN, 4 KP, 5 START, 6 TRACK, 7 STANDBY, 8 WAKE, 9 HALT), [4] lock, [5] lock_lost, [6] err_search, [7] err_cal, [8] err_ratio | |
| 0x5 | BAND | r | [3:0] band in use | |
| 0x6 | FINE | r | [10:0] fine code in use | |
| 0x7 | CAL_COUNT | rw | [11:0] `presc_clk` edges in 256 reference cycles (measured, or written under calibration override) | 0 |
| 0x8 | GAIN_LOW | rw | [11:0] `div_clk` edges in 256 reference cycles at fine 256 (the 64-cycle count of the band choice while GAIN makes it) | 0 |
| 0x9 | GAIN_HIGH | rw | [11:0] the same at fine 1792 | 0 |
| 0xA | KP | r | [9:0] Kp in tracking LSB a TDC step, six fractional bits, scaled to the DCO's local gain at the preset | 0 |
| 0xB | BIAS_WAIT | rw | [5:0] reference cycles of WAKE, and of BIAS less the 96 cycles that BIAS adds after a cold enable for the DAC's gates to charge from zero | 32 |

A valid DIV_N write while CTRL.enable is set takes effect on the next reference edge and clears the resume state in every state:

| state at the write | what follows |
|---|---|
| IDLE | the register only; the next enable searches at the new ratio |
| BIAS, WAKE | the bias wait completes, then SEARCH at the new ratio |
| SEARCH, GAIN, KP, START | SEARCH restarts at once at the new ratio |
| TRACK | `lock` and `out_en` fall on the next edge, the DCO stops one edge later, then SEARCH; `lock_lost` is not set |
| STANDBY | stays in STANDBY; the wake runs WAKE and then SEARCH instead of resuming |
| HALT | stays in HALT until `enable` is cleared |

Under the fine override (CTRL bit 3) the preset is FINE_OVR. TRACK acquires only from a FINE_OVR near the lock code; from one far off, every TRACK entry times out and restarts from the same preset, and no error bit is set.

Under the calibration override (CTRL bit 4) the written counts belong to the old ratio. The write marks GAIN_LOW and GAIN_HIGH stale, STATUS.err_cal reads 1 until both have been written again (in either order), and the sequencer waits in KP with the DCO at BAND_OVR and never enters TRACK meanwhile. When the second count arrives it goes on into START and TRACK by itself.

The sequence, its cycle counts and the error bits are described in the sequencer's note under `doc/notes/`.

## Set-up and use

The machine needs the tools of a SKY130 analog flow on PATH (xschem, ngspice 45 with XSPICE and `ivlng`, Icarus Verilog, Yosys with `read_slang`, Magic, `signoff`), the kit in `$PDK_ROOT/sky130A`, GNU make and Python 3 with the packages of `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make loop    # the typical-corner loop bench and its figures, over an hour
python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration
```

A deck that calls `igla_analog` must not name its nodes after a parameter (such as `vdd`), since ngspice 45 then leaves those ports floating (note on supply nodes past the hundredth token of a call).

`make loop` runs the loop bench at tt under its own name (`loop_summary`), which no row judges, so a row that is not built yet cannot fail it. It prints a line as each stage starts (block characterisation, first transistor run, settling run, check, comparison) and ends with a table of lock, model agreement and analog power beside the specification's limits. It exits with an error only when a simulation fails, and it signs nothing off. `make loop` makes every block run itself, with no model bench beside it to share them: in the CI run of commit 4897ab1, where the loop bench did the same, it took 89 minutes and 6,172 CPU-seconds at tt. `make test` is what CI runs (`.ci/run`); on this machine it takes an hour and a half to two hours (see the CPU times above). `make netlists` writes the leaf cells' SPICE from the schematics, `make gds` draws the TDC core (`build/gds/tdc_core.gds`, about 2 s of Magic; `make` does both), `make layout-plot` redraws its picture, and `signoff sim signoff/igla.toml BENCH --corner tt` runs one bench at one corner. Runs outside CI are make targets: `make loop-full` (the whole transistor loop), `make crossings` (the block benches at the crossings of process, supply, temperature and passives), `make model-sweep` (the saturated integral weight over the relock cases) and `python3 benches/make_params.py` (the corners' parameter sets of the logic bench).

## Tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the levels above the leaf cells (`dco`, `div`, `tdc`, `presc`, `igla_analog`) |
| `layout/` | the Magic script that draws the TDC core, and the script of its picture |
| `rtl/` | the control logic, and the wrapper that co-simulates it in ngspice |
| `model/` | real-number SystemVerilog block models, the top that joins them to the RTL, and the self-checking cases |
| `benches/` | ngspice decks, the command benches (blocks, model, loop, logic, noise) and the post scripts |
| `measure/` | the measurement code that turns waveforms, logs and tables into figures |
| `tests/` | pytest tests, directed tests of the logic (`tests/rtl`), planted faults (`tests/faults`) and test inputs (`tests/cases`) |
| `signoff/` | the sign-off configurations (`igla`, and `tdc` for the drawn core), the locked limits and the pending list |
| `doc/` | design review, block notes and design failures (`doc/notes/`), plots (`doc/plots/`) |
