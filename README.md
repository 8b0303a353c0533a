# IGLA

IGLA is an integer-N all-digital PLL for the general clock of a SKY130 system on chip. It multiplies a 100 MHz reference by N = 6 to 10 and gives 600 MHz to 1.0 GHz from a three-stage current-starved ring DCO, at 1.8 V ± 5 % from -40 to 105 °C.

The phase detector is a single-latch TDC: the divided clock runs down an inverter line of eight taps, and eight StrongARM flip-flops with NAND set-reset latches sample the taps on the reference edge. Closed through a multiplexer that adds one inversion, the same line becomes a ring whose period, divided by 32 in a TSPC prescaler, gives the TDC step in seconds. The logic (SystemVerilog on sky130_fd_sc_hd, clocked by the reference) searches the band of a 4-bit cap_mim_m3_1 bank, counts the ring and the DCO gain to compute its own loop gain, then decodes the TDC code and runs a proportional-integral filter on an 11-bit current DAC. A small register block gives the ratio, standby, overrides and status.

```
REF_IN ─[refbuf]──┬──────────────── ref_clk (logic clock, always on) ──────┐
                  └ ref_tdc (gated) ─[replica]─ clk of 8 x (StrongARM + SR latch)
                                  │                   ▲ taps t0..t8       │ tdc_q, captured on
div_clk ─[ring mux]─[ inverter line, 8 taps ]─────────┘                   │ the falling edge
   ▲        ▲ cal: mux feeds ~t8 back ─[prescaler /32]─ presc_clk ──┐     ▼
   │        │                                                       ▼  igla_ctrl (SystemVerilog)
   │     start retimer (ref_tdc) ◀─ dco_start_req ───────────────── decode, PI filter, lock
   │        ▼                               band[3:0], fine[10:0]
[divider 2/3 x3 + ext] ◀─ dco_clk ─[DCO 3-stage ring, VDDA]◀──────────┘   bias_en, tdc_en, cal_en
                              │                                [bias, res_high_po, VDDA] ─ ibias
                              └─[outbuf, glitch-free gate]── CLK_OUT (200 fF)
```

## Results

Every figure below comes from the schematic or from the model fitted to it (nothing is drawn yet), at the corners of the specification: tt (1.80 V, 27 °C), slow (ss, 1.71 V, 105 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). Unless a table says otherwise, its run is the last whole `signoff run signoff/igla.toml` of this tree, made by `.ci/run` in a fresh clone (called "the CI run" below). Random jitter and phase noise are estimates.

### Loop at N = 10 (bench `loop`, two-run form)

The settling run is the model (below) around the real RTL, with its DCO measured about the lock code at the corner. The check is every block as transistors with the RTL co-simulated, ten reference cycles started in lock with a 2 tau reference step, and the comparison is the model run from the check's measured start. The bench presets the counts that the blocks give at the corner, and the RTL computes Kp from them.

| figure | tt | slow | fast |
|---|---|---|---|
| band and lock code (block characterisation) | 3, 909.1 | 0, 691.8 | 8, 1028.7 |
| ring count, gain counts, Kp code from the RTL | 140, 227/289, 132 | 108, 242/285, 247 | 184, 210/295, 73 |
| TDC step (ps), local K_DCO (kHz per LSB) | 26.11, 169.0 | 33.79, 121.4 | 19.87, 216.2 |
| settling run (model): lock after the start (cycles), 2 tau step settled (ns), mean error at the end (ps) | 58, 50, 9.15 | 52, 40, 11.76 | 61, 70, 4.84 |
| first transistor run: error at the preset (ppm), lag of the first feedback edge (ps) | -2716, 577.5 | -3357, 1102.1 | 20, 226.6 |
| check: start code, start error (ppm), start phase (ps) | 925, -30, 3.4 | 720, 116, 6.3 | 1029, 13, 0.0 |
| check: DCO edges in every divider period | 10 | 10 | 10 |
| check: fine code before and after the step's first update | 925 to 909 | 720 to 689 | 1029 to 1020 |
| `model_error_pct` (limit 20) | 92.4 | 81.0 | 98.9 |
| `lock` | 1 | 0 (the model's comparison run could not place its start 0.014 ns late) | 0 (the lag grew to 721 ps by the end of the check, fine at 1080) |
| analog power over the check's last 3 cycles, `CLK_OUT` still gated (mW) | 1.748 | 1.518 | 2.055 |

The transistor DCO follows a fine-code step over about three reference cycles and drifts about 900 ppm in its first cycles after a start, and the model has neither, so the step responses differ by far more than 20 %. The check's error still grows for two cycles after the step and then turns, which is why the correction is judged at the end of the check. The whole transistor loop (`make loop-full`, 210 reference cycles from the preset) has not been run since these repairs.

### Model (bench `model`)

The model is the real RTL around real-number SystemVerilog block models whose parameters the bench measures on the transistor blocks at the corner in the same run. Its cases are cold starts at N = 6 and 10 with the TRACK entry phase swept over a reference period, TRACK entered 0.5 % off, relock after ±1 % drift over start offsets of 0.1 to 1.4 ns, the 2 tau step, both error references, a dead ring, warm-ups from -40 to 105 °C and back, and the worst carries crossed in lock.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start to lock, worst of N = 6 and 10 (µs) | 9.37 | 9.14 | 9.68 | at most 15 |
| relock after 1 % drift, worst (µs) | 1.20 | 1.17 | 1.20 | at most 3 (stretch 1.5) |
| bandwidth at N = 6 and N = 10 (MHz) | 2.81, 3.38 | 3.38, 3.61 | 3.74, 3.07 | 2.5 to 4.0 |
| simulated 2 tau step against the sampled loop (%) | 13.5 | 8.9 | 8.8 | |
| search error with both error references | 1 | 1 | 1 | 1 |
| cases, failed checks | 45, 8 | 45, 8 | 45, 6 | at least 6, 0 |
| integrated jitter at N = 6 and N = 10, estimate (ps rms) | 38.2, 30.8 | 34.6, 27.7 | 38.4, 31.8 | at most 15 |

Every failed check is in the warm-up cases: the constant-gm bias lets held codes move about a third of f from -40 to 105 °C, so the fine code reaches its end. The jitter estimate comes from the ring's impulse sensitivity function (charge kicks on the transistor DCO), device noise from `.noise` at twelve bias points of the cycle, the TDC limit cycle from the model's own locked series, a reference floor of -150 dBc/Hz assumed, and the loop's transfer with the calibrated gains. Most of it is noise of the bias block and the DAC's mirror reaching the gate of the ring's tails. A phase-noise plot by source from the noise trial at tt is in `doc/plots/phase_noise.png`.

### Logic (bench `logic`)

The self-checking bench closes the RTL around the model with the committed parameter sets of all three corners (`tests/cases/params_*.json`, written by `benches/make_params.py`). It ran 27 cases with 0 failures, among them a dead ring and both error references, and the Icarus reset test found 0 unknown outputs. A planted fault (standby reloads the filter from the calibration preset) fails it with 9 failed checks. Yosys maps the logic onto sky130_fd_sc_hd in 3,872 cells with no latch (the synthesis test of pytest, typical Liberty).

### Blocks

DCO loaded by the divider at N = 10 and the output buffer into 200 fF, all 16 bands at fine 0 and 2047 (bench `dco`, the CI run).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 396.6 | 315.4 | 514.6 | at most 600 |
| highest frequency, band 0 fine 2047 (MHz) | 1516.3 | 1140.0 | 2077.2 | at least 1000 |
| smallest overlap of adjacent bands (%) | 64.0 | 53.0 | 59.8 | at least 10 |
| smallest overlap of adjacent acquisition windows (%) | 39.6 | 20.6 | 29.4 | |
| largest tracking LSB (ppm of f) | 203 | 152 | 253 | plan 150 |
| smallest fine span (% of band centre) | 27.2 | 21.6 | 22.3 | plan 25 |
| held-code drift from -40 to 105 °C, worst band (% of f) | 34.2 | 39.9 | 26.8 | project row, at most 4 |

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| TDC step (ps) | 27.34 | 35.27 | 20.90 | `tdc_nominal`, the CI run |
| TDC differential nonlinearity, nominal (LSB) | 0.140 | 0.166 | 0.137 | same, project row `tdc_dnl_nominal` (at most 0.5) |
| TDC differential nonlinearity, worst of 10 mismatch samples (LSB) | 0.214 | | | `tdc`, the CI run (step 26.88 to 27.56 ps) |
| calibration ring (MHz), prescaler ratio | 1674.6, 32 | 1298.6, 32 | 2190.2, 32 | `tdc_nominal`, the CI run |

A bias shaped against the ring's temperature drift held the drift to 1.40 % at tt, 4.22 % at slow and 4.67 % at fast, but it oscillated at about 59 MHz under the DAC's load with the DCO stopped, so the tree is back on the constant-gm bias (notes on the bias under `doc/notes/`). A segmented DAC met every carry over 10 mismatch samples (tracking 0.91 to 1.09 LSB, other carries 0.29 to 1.75 LSB, its own `dac` bench) but its on-cell decoders made every DCO transient four times slower than CI allows, so it is kept out of the tree too. The present binary DAC's carries are 0.84 to 1.11 tracking LSB at the tracking carries and 1.23 to 1.39 LSB at 1023 to 1024 at tt, nominal (block characterisation). Every block except the DCO's drift passed its bench at the crossings of process, supply, temperature and passives (`make crossings`, run on the shaped bias).

### CPU time of the benches in the CI run

The whole CI run took 53 minutes on 8 cores, with the benches side by side. Wall times of each bench in that run:

| bench | tt | slow | fast |
|---|---|---|---|
| `dco` (minutes) | 20.4 | 19.7 | 24.4 |
| `tdc`, each of 10 mismatch samples at tt (minutes) | 4.5 to 6.0 | | |
| `tdc_nominal` (minutes) | 4.4 | 4.3 | 4.7 |
| `model` (minutes) | 26.1 | 25.6 | 30.1 |
| `loop` (minutes; CPU seconds) | 41.3; 2,476 | 39.3; 2,353 | 53.3; 2,564 |
| `logic` (minutes, all corners) | 0.2 | | |

The model and loop benches are over the 25 minutes a corner that CI allows each bench. In the loop bench about 1,300 CPU-seconds go to the block characterisation and about 1,250 to the two transistor runs.

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and the design failures met on the way are in `doc/notes/`.

## Sign-off

The project's sign-off is `signoff`, a command that comes with the design machine (`signoff help`). The project needs it, and no registry serves it. It runs every bench of `signoff/igla.toml` at the locked corners and holds each figure to the specification's limits in `signoff/igla.limits.toml`, a locked copy that is never edited here. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which CI prints.

## Registers

The register block sits on an APB-like bus clocked by the reference (`psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[15:0]`, `prdata[15:0]`): a setup cycle, then an access cycle with no wait states. The PLL starts by itself after reset at N = 10.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] enable, [1] standby, [2] band override, [3] fine override, [4] calibration override (use the counts written in 0x7 to 0x9 and skip SEARCH and GAIN) | 0x0001 |
| 0x1 | DIV_N | rw | [3:0] N; a value outside 6 to 10 is refused, the register keeps its value and STATUS.err_ratio is set | 10 |
| 0x2 | BAND_OVR | rw | [3:0] | 0 |
| 0x3 | FINE_OVR | rw | [10:0] | 0 |
| 0x4 | STATUS | r, bits 5 and 8 write 1 to clear | [3:0] state (0 IDLE, 1 BIAS, 2 SEARCH, 3 GAIN, 4 KP, 5 START, 6 TRACK, 7 STANDBY, 8 WAKE, 9 HALT), [4] lock, [5] lock_lost, [6] err_search, [7] err_cal, [8] err_ratio | |
| 0x5 | BAND | r | [3:0] band in use | |
| 0x6 | FINE | r | [10:0] fine code in use | |
| 0x7 | CAL_COUNT | rw | [11:0] `presc_clk` edges in 256 reference cycles (measured, or written under calibration override) | 0 |
| 0x8 | GAIN_LOW | rw | [11:0] `div_clk` edges in 256 reference cycles at fine 256 | 0 |
| 0x9 | GAIN_HIGH | rw | [11:0] the same at fine 1792 | 0 |
| 0xA | KP | r | [9:0] Kp in tracking LSB a TDC step, six fractional bits | 0 |
| 0xB | BIAS_WAIT | rw | [5:0] reference cycles of BIAS and WAKE | 32 |

The sequence, its cycle counts and the error bits are described in the sequencer's note under `doc/notes/`.

## Set-up and use

The machine needs the tools of a SKY130 analog flow on PATH (xschem, ngspice 45 with XSPICE and `ivlng`, Icarus Verilog, Yosys with `read_slang`, `signoff`), the kit in `$PDK_ROOT/sky130A`, GNU make and Python 3 with the packages of `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make loop    # the typical-corner loop bench, printing its figures
python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration
```

`make test` is what CI runs (`.ci/run`). `make netlists` writes the leaf cells' SPICE from the schematics, and `signoff sim signoff/igla.toml BENCH --corner tt` runs one bench at one corner. Runs outside CI are make targets: `make loop-full` (the whole transistor loop), `make crossings` (the block benches at the crossings of process, supply, temperature and passives), `make model-sweep` (the saturated integral weight over the relock cases) and `python3 benches/make_params.py` (the corners' parameter sets of the logic bench).

## Tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the levels above the leaf cells (`dco`, `div`, `tdc`, `presc`, `igla_analog`) |
| `rtl/` | the control logic, and the wrapper that co-simulates it in ngspice |
| `model/` | real-number SystemVerilog block models, the top that joins them to the RTL, and the self-checking cases |
| `benches/` | ngspice decks, the command benches (blocks, model, loop, logic, noise) and the post scripts |
| `measure/` | the measurement code that turns waveforms, logs and tables into figures |
| `tests/` | pytest tests, directed tests of the logic (`tests/rtl`), planted faults (`tests/faults`) and test inputs (`tests/cases`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, block notes and design failures (`doc/notes/`), plots (`doc/plots/`) |
