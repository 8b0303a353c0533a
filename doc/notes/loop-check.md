# Loop bench

The loop bench (`benches/loop.py`, bench `loop`) judges the closed loop at one corner in three parts. It measures every block on transistors with the block characterisation and closes the model around the RTL for a settling run. It then runs the transistor deck for ten reference cycles, started in lock, with a 2 tau reference step inside. Finally it runs the model once more from the state that the transistor check measured and compares the two step responses. The whole transistor loop from the preset is too long for CI and is the separate bench `loop_full`.

## Runs

| run | simulator | contents |
|---|---|---|
| characterisation | ngspice, two processes | `characterise()` of the block bench in its lean form, written to `blocks.json` in the run folder |
| first | ngspice and `d_cosim` | the transistor deck to reference edge 58, from the band table's lock code, beside the characterisation |
| settling | Icarus | the model at N = 10 around the RTL, from the RTL's own interpolated preset and the natural start phase, 265 reference cycles with a 2 tau step at cycle 200 |
| check | ngspice and `d_cosim` | the transistor deck from the trimmed code, ten reference cycles after the start, 2 tau step at cycle 2 |
| comparison | Icarus | the model from the check's measured frequency and start phase, with the same step |

The lean characterisation leaves out the points about the N = 6 lock code, which no run of this bench uses. The first run needs only the band table and the ring, so it takes the worker that ran the TDC while the other worker runs the DCO transient and the points about the lock code. Its counts come from the band table before the start runs rescale it, so its Kp may differ from the check's by a code, which does not touch what it measures (the frequency and the lag before the filter's first update).

Every run sets the same registers: DIV_N, BAND_OVR, FINE_OVR, CAL_COUNT, GAIN_LOW, GAIN_HIGH, BIAS_WAIT = 17 and CTRL = 0x1D (enable with the band, fine and calibration overrides). The transistor runs load them into the register block as the reset releases (`load` lines of the co-simulation's settings file), and the model runs write them over the bus. The counts are those that the characterised blocks give at the corner, and the RTL computes Kp from them. The settling run leaves the fine override off, so that the loop starts from the RTL's interpolated preset. BIAS takes 17 cycles and KP 33, so the DCO starts on reference edge 55 of the transistor deck, 52 cycles after `bias_en` rises. A shorter bias wait moves the DCO's start frequency (note on the bias wait of the loop bench).

## Check started in lock

The first run gives two numbers at the preset code. The start phase is the lag of the first `div_clk` edge behind the first `ref_tdc` edge after `dco_start`. The DCO frequency is the mean over the DCO periods after the slow start (as many as the characterisation lists) up to one reference cycle after TRACK begins. The filter first moves `fine` a cycle later, since the logic takes each TDC code through two capture stages. The fine code probe of the deck ripples by almost an LSB with the DAC current, so the window is timed from the RTL's own report of the TRACK entry.

The check then starts from

- the fine code `round(preset + (N f_ref - f) / K_DCO)`, with K_DCO the local gain about the lock code, written to FINE_OVR (the integrator loads it with half an LSB added, so the start lies within half a tracking LSB of N f_ref),
- the reference edges from the one after the start delayed by the measured lag less the TDC offset, less the change of the first edge's delay that the trimmed code brings (about N periods times the relative frequency change),
- a further delay of 2 tau on the reference edges from cycle 2 on.

The check passes when every divider period holds N DCO edges, the codes of cycles 0 and 1 lie within 4 ± 1, and the first update after the step moves `fine` the way that reduces the error (down, since the delayed reference leaves the feedback edge leading) while the error at the end of the check is smaller than at the step. The error is judged at the end, as it was before the check started in lock, because the transistor DCO follows a code step over about three reference cycles and the error still grows for two cycles after the step (see the note on the transistor DCO after a code step). A first version judged it two cycles after the step and failed at tt for that reason alone, with the code moving the right way. The codes are read from the latch outputs half a reference period after each `ref_tdc` edge, as the logic's first capture stage takes them. The code of edge k moves `fine` just after edge k + 2, so the first update after the step lies between edges 4 and 5 of the check.

## Comparison with the model

The comparison run sets the model's DCO drift so that its frequency at the trimmed code equals the check's measured one. The check measures its frequency over a start window in which the DCO's start drift still moves, so the model is scaled to that frequency divided by the mean of `1 + d(t)` over the same window (`start_drift_factor`). The model then runs its own start drift and code-step response from the block characterisation. The reference edges after the one that fires the retimer are moved so that the model's first feedback edge lies at the check's measured lag (`ref_shift_s` in the comparison log). Both responses are the phase errors (feedback edge less reference edge less the TDC offset) from the step on, less the error of the cycle before the step. `model_error_pct` is the largest difference between them over the eight cycles after the step, in percent of the transistor response's peak.

## Time step

The transistor runs hold the time step to 50 a DCO cycle only from the reference edge that fires the start retimer (the first run from edge 54), through a dummy PWL source with a breakpoint every step on its own node. Before that the step may grow to 0.5 ns. The logic and the bias are then the only moving parts, and the first 55 cycles cost a quarter of what they cost at the DCO's step.

## Figures

| figure | meaning |
|---|---|
| `lock` | 1 when the settling run locked before the step and held lock to the end, it settled after the step, and the check passed; `lock_reason` gives every failure |
| `settle_lock`, `settle_lock_cycle` | the settling run's lock, and reference cycles from the DCO start to `lock` |
| `settle_ns` | settling run, from the step to the first sample after which the error stays within one tau |
| `phase_error_ps` | settling run, mean phase error of the last ten cycles |
| `settle_fine_final` | settling run, fine code at the end |
| `kp_code`, `kp_expected` | Kp read from the RTL, and the same from the counts by the plan's formula |
| `first_error_ppm`, `first_lag_ps` | first run, frequency error at the preset and lag of the first feedback edge |
| `start_error_ppm`, `start_phase_ps` | check, measured frequency error at its start code and phase error of its first sample |
| `check_codes` | check, TDC code of each cycle |
| `check_count_min`, `check_count_max` | check, DCO edges in each divider period |
| `model_error_pct` | step comparison |
| `cpu_*_s`, `wall_*_s` | CPU time of each run, and wall time of each part |

## Results

Runs `signoff sim signoff/igla.toml loop --corner CORNER` on this machine (schematic, blocks characterised in the same run, model with the measured start drift and linear step response), each on two ngspice processes beside other work. The first column is the RTL with one TDC capture stage (commit cc0da47, registers loaded, the same figures as the register writes of commit 1184ae2), and the others are the RTL with two capture stages, alpha 0.1025 and the bounded acquisition gear (commit 89af039).

| figure | tt, one stage | tt | slow | fast |
|---|---|---|---|---|
| band and lock code | 3, 1096.83 | 3, 1096.83 | 0, 1326.58 | 8, 886.47 |
| ring count, gain counts, Kp code | 140, 221/278, 144 | 140, 221/278, 118 | 108, 225/267, 208 | 184, 221/295, 69 |
| settling run: lock cycle, `settle_ns`, `phase_error_ps`, final fine | 75, 50.0, 4.35, 1084 | none, 580.0, -23.35, 1082 | 246, 240.0, -5.84, 1284 | 241, 120.0, 3.34, 883 |
| first run: preset, `first_error_ppm`, `first_lag_ps` | 1102, -936, 645.1 | 1102, -936, 645.1 | 1326, -3567, 1179.1 | 900, 2704, 285.2 |
| check: start code, `start_error_ppm`, `start_phase_ps` | 1108, -62, 1.2 | 1108, -62, 1.2 | 1363, -5, 5.6 | 886, -52, -2.6 |
| `check_codes` | 4 4 6 6 6 5 5 4 4 4 | 4 4 6 6 6 6 6 5 5 5 | 4 4 6 6 6 6 6 6 6 6 | 4 4 6 6 6 6 5 4 3 3 |
| fine before and after the step's first update, at the end | 1108 to 1090, 1098.7 | 1108 to 1093, 1096.7 | 1363 to 1337, 1340.8 | 886 to 877, 882.3 |
| `model_error_pct` | 5.9 | 4.2 | 10.3 | 14.1 |
| `analog_power_mw` | 2.398 | 2.399 | 1.907 | 3.058 |
| `lock` | 1 | 0 | 0 | 0 |
| CPU time (s): characterisation, first run, check | 255, 56, 110 | 222, 58, 115 | 235, 57, 137 | 278, 55, 132 |
| wall time (min): characterisation with the first run, check, whole bench | 2.8, 1.9, 4.7 | 2.7, 2.4, 5.1 | 2.7, 2.3, 5.0 | 3.1, 2.3, 5.4 |

On the RTL with two capture stages the transistor check passes at every corner and the model follows it within the row's 20 %, but the model's settling run no longer locks before the step, so `lock` reads 0 (note on the settling run with the bounded gear and the two-stage capture).

The RTL of commit 1ef22dc takes acquisition gear factors 2 and 8, a saturated weight of 5 and no gear bound. The same runs on it:

| figure | tt | fast |
|---|---|---|
| settling run: lock cycle, `settle_ns`, `phase_error_ps`, final fine | 264, 500.0, 12.05, 1084 | none, none, -1336.06, 890 |
| `check_codes` | 4 4 6 6 6 6 6 6 6 6 | 4 4 6 6 6 6 6 6 6 5 |
| fine before and after the step's first update, at the end | 1108 to 1101, 1100.1 | 886 to 882, 881.1 |
| error at the step and at the end of the check (ps) | -53.0, -66.2 | -43.0, -28.9 |
| `model_error_pct` | 7.0 | 25.3 |
| `analog_power_mw` | 2.399 | 3.053 |
| `lock` | 0 | 0 |
| CPU time (s): characterisation, first run, check | 211, 60, 132 | 282, 62, 128 |
| wall time (min): characterisation with the first run, check, whole bench | 2.5, 2.5, 5.0 | 3.1, 2.2, 5.2 |

The band, lock code, counts, Kp and the first run's figures are those of commit 89af039. At tt the check itself now fails, because the error at its end is larger than at the step (note on the check's step in the acquisition gear).
