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

The settling run is the model (below) around the real RTL, with its DCO measured about the lock code at the corner, its start drift and its code-step response. The check is every block as transistors with the RTL co-simulated, ten reference cycles started in lock with a 2 tau reference step, and the comparison is the model run from the check's measured start. The bench presets the counts that the blocks give at the corner, and the RTL computes Kp from them.

| figure | tt | slow | fast |
|---|---|---|---|
| band and lock code (block characterisation) | 3, 1096.8 | 0, 1326.6 | 8, 886.5 |
| ring count, gain counts, Kp code from the RTL | 140, 221/278, 144 | 108, 225/267, 253 | 184, 221/295, 84 |
| TDC step (ps), local K_DCO (kHz per LSB) | 26.11, 144.9 | 33.79, 95.2 | 19.87, 196.1 |
| settling run (model): lock after the start (cycles), 2 tau step settled (ns), mean error at the end (ps) | 75, 50, 4.35 | 89, 50, 9.46 | 90, 60, 8.84 |
| first transistor run: error at the preset (ppm), lag of the first feedback edge (ps) | -936, 645.1 | -3567, 1179.1 | 2704, 285.2 |
| check: start code, start error (ppm), start phase (ps) | 1108, -62, 1.2 | 1363, -5, 5.6 | 886, -52, -2.6 |
| check: TDC codes, one a cycle | 4 4 6 6 6 5 5 4 4 4 | 4 4 6 6 6 6 5 5 5 4 | 4 4 6 6 6 5 4 3 3 3 |
| check: DCO edges in every divider period | 10 | 10 | 10 |
| check: fine code before and after the step's first update, at the end | 1108 to 1090, 1098.7 | 1363 to 1331, 1343.4 | 886 to 876, 883.3 |
| `model_error_pct` (limit 20) | 5.9 | 17.5 | 21.4 |
| `lock` | 1 | 1 | 1 |
| analog power over the check's last 3 cycles, `CLK_OUT` still gated (mW) | 2.398 | 1.913 | 3.054 |

The model now follows the transistor check within 5.9 % at tt and 17.5 % at slow. At fast the transistor loop recovers from the step more slowly than the model, by up to 8.6 ps against a peak of 44.6 ps, so the row is missed there. The transistor DCO drifts up by 0.06 to 0.41 % of f over the 20 reference cycles after a start (block characterisation of the parameter sets in `tests/cases`), which the model carries, and some code changes cost a further 9 to 53 ps (measured on the tree before the shaped bias and filtered DAC), which it does not (notes on the DCO code step and the loop comparison).

The whole transistor loop (`make loop-full`, 210 reference cycles at tt with every block as transistors and the RTL co-simulated, from the preset, schematic) was run once outside CI on commit 6aa8fd3, whose circuits are the present ones (8,498 CPU-seconds). It printed `lock = 0`, with the reason that the output stayed gated (154 divider edges and 1 output edge, since `out_en` waits for lock). Read from its waveforms (`loop_waves.txt`; the DCO start by a one-off count of DCO edges in 100 ns windows, the rest with `benches/plot_loop.py`): the DCO started near 500 ns and TRACK began at 565 ns, which left 154 feedback edges; the phase came from 651 ps into the TDC's range by cycle 16, undershot to -208 ps and then converged with no limit cycle, the fine code settling from 1,208 at its peak to 1,081 to 1,085. The error (less the TDC offset) lay within one TDC code of zero for the last 23 cycles, against the 32 that the lock detector needs, with a mean of -18.5 ps over the last 10; before that it sat at -35 to -100 ps for about 100 cycles, a slow tail that the model's settling run (lock 75 cycles after the start) does not show. The plot is `doc/plots/lock_transient.png`, written by `benches/plot_loop.py` from that run's folder. The run before, on commit 6bd10ed (constant-gm bias, unfiltered DAC), held a limit cycle of -203 to +220 ps instead.

### Model (bench `model`)

The model is the real RTL around real-number SystemVerilog block models whose parameters the bench measures on the transistor blocks at the corner in the same run. Its cases are cold starts at N = 6 and 10 with the TRACK entry phase swept over a reference period, TRACK entered 0.5 % off, relock after ±1 % drift over start offsets of 0.1 to 1.4 ns, the 2 tau step, both error references, a dead ring, warm-ups from -40 to 105 °C and back, and the worst carries crossed in lock.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start to lock, worst of N = 6 and 10 (µs) | 9.88 | 9.67 | 9.91 | at most 15 |
| relock after 1 % drift, worst (µs) | 1.40 | 1.32 | 1.43 | at most 3 (stretch 1.5) |
| bandwidth at N = 6 and N = 10 (MHz) | 3.02, 3.10 | 3.55, 2.83 | 3.88, 3.23 | 2.5 to 4.0 |
| simulated 2 tau step against the sampled loop (%) | 16.8 | 21.6 | 7.3 | |
| search error with both error references | 1 | 1 | 1 | 1 |
| cases, failed checks | 45, 0 | 45, 0 | 45, 0 | at least 6, 0 |
| integrated jitter at N = 6 and N = 10, estimate (ps rms) | 9.63, 8.66 | 12.13, 9.87 | 9.26, 8.35 | at most 15 (stretch 12) |

The jitter estimate comes from the ring's impulse sensitivity function (charge kicks on the transistor DCO), device noise from `.noise` at twelve bias points of the cycle, the TDC limit cycle from the model's own locked series, a reference floor of -150 dBc/Hz assumed, and the loop's transfer with the calibrated gains. The gate of the DAC's units is filtered at about 1.3 kHz, so the bias block no longer reaches the ring's tails, and the mirror runs twice the current at half the tail ratio. A phase-noise plot by source from the `dac_noise` run at tt is in `doc/plots/phase_noise.png`, written by `benches/plot_noise.py`. The stretch jitter of 12 ps is missed at slow by 0.13 ps.

### Logic (bench `logic`)

The self-checking bench closes the RTL around the model with the committed parameter sets of all three corners (`tests/cases/params_*.json`, written by `benches/make_params.py` on commit b282f58, whose circuits are the present ones). It ran 27 cases with 0 failures, among them a dead ring and both error references, and the Icarus reset test found 0 unknown outputs. A planted fault (standby reloads the filter from the calibration preset) fails it with 10 failed checks (the same bench on a patched copy). Yosys maps the logic onto sky130_fd_sc_hd in 3,872 cells with no latch (the synthesis test of pytest, typical Liberty).

A second planted fault draws the DAC's bit 7 with the weight of bit 6 (`tests/faults/dac_bit7_weight.patch`). The DCO then loses 64 tracking LSB at every code with bit 7 set, and the loop no longer locks in most cases: the model bench on a patched copy (`signoff sim ... model`, run outside CI on commit 64a0ed6) counted 37, 34 and 50 failed checks at tt, slow and fast (the fault phase of the CI run gave the same three figures), among them every relock case and 10, 10 and 12 of the 16 cold starts, and printed no cold-start, relock, bandwidth or jitter figure, since those need locked runs. Its [[fault]] entry is aimed at the failed-checks row (`model_checks`). An earlier version of the bench stopped with an error on this fault (a cold start that never locked gave no locked series for the noise budget, and at fast the block characterisation found a falling span below a tracking carry); it now finishes and counts the failures.

### Blocks

DCO loaded by the divider at N = 10 and the output buffer into 200 fF, all 16 bands at fine 0 and 2047 (bench `dco`, the CI run).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 360.8 | 247.0 | 545.5 | at most 600 |
| highest frequency, band 0 fine 2047 (MHz) | 1526.5 | 1067.0 | 2234.7 | at least 1000 |
| smallest overlap of adjacent bands (%) | 57.1 | 45.5 | 64.0 | at least 10 |
| smallest overlap of adjacent acquisition windows (%) | 26.7 | 7.2 | 38.8 | |
| largest tracking LSB (ppm of f) | 180 | 155 | 203 | plan 150 |
| smallest fine span (% of band centre) | 26.7 | 23.0 | 28.8 | plan 25 |
| held-code drift from -40 to 105 °C, worst band (% of f) | 1.29 | 4.02 | 4.47 | project row, at most 4 |
| bias start into the DAC, worst of three loads (ns) | 127.5 | 170.9 | 89.0 | project row `bias_start_dac`, at most 300 |

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| TDC step (ps) | 27.34 | 35.27 | 20.90 | `tdc_nominal`, the CI run |
| TDC differential nonlinearity, nominal (LSB) | 0.140 | 0.166 | 0.137 | same, project row `tdc_dnl_nominal` (at most 0.5) |
| TDC differential nonlinearity, worst of 10 mismatch samples (LSB) | 0.214 | | | `tdc`, the CI run (step 26.88 to 27.56 ps) |
| calibration ring (MHz), prescaler ratio | 1674.6, 32 | 1298.6, 32 | 2190.2, 32 | `tdc_nominal`, the CI run |

The bias is shaped against the ring's temperature drift: its current falls from 31.3 to 27.0 µA from -40 to 105 °C at tt (bench `bias`, run once outside CI on commit e78cfab, schematic). Its start-up loop, which had a phase margin of -20° and oscillated at 59 MHz, is compensated by a resistor and two MIM capacitors (74 to 85° of margin in a loop-gain AC run of the bias alone at the three corners, outside CI, schematic), and the `bias_start` bench settles it with the DAC as its load, the DCO stopped, running and disabled. The drift is 1.29 % at tt but 4.02 % at slow and 4.47 % at fast, because the ring's own temperature rise changes with process and supply (notes on the bias under `doc/notes/`). At the passive crossings (`signoff sim` outside CI on commit e78cfab, schematic) the dco bench gave a drift of 1.60 % (slow, low R and C) and 4.19 % (fast, high R and C) and a fine span of 17.2 % at the first, and the bias bench and the divider at the top frequency held at every corner and crossing run. The other blocks' crossing benches were run on the first shaped bias, before its compensation.

The DAC is still binary. Its carries in the block characterisation of the parameter sets are 1.15 to 2.45 tracking LSB at the tracking carries and 0.24 to 1.51 LSB at the other carries at tt, nominal (0.82 to 1.88 and 0.69 to 1.64 over slow and fast). A segmented DAC met every carry over 10 mismatch samples (tracking 0.91 to 1.09 LSB, other carries 0.29 to 1.75 LSB, its own `dac` bench) but its on-cell decoders made every DCO transient four times slower than CI allows, so it is kept out of the tree.

### CPU time of the benches in the CI run

The spec check of the last whole CI run (`.ci/run` in a fresh clone of commit fe48e6c, empty HOME, nothing else running) took 58 minutes on 8 cores, with the benches side by side, and the two planted faults 15 minutes after it (the whole `.ci/run` about 77 minutes). Wall times of each bench, from the first to the last file of its run folder (the loop bench's from its own timer):

| bench | tt | slow | fast |
|---|---|---|---|
| `dco` (minutes) | 24.5 | 23.8 | 28.1 |
| `tdc`, each of 10 mismatch samples at tt (minutes) | 4.4 to 5.4 | | |
| `tdc_nominal` (minutes) | 5.1 | 5.2 | 5.3 |
| `bias_start` (minutes) | 3.4 | 3.2 | 3.1 |
| `model` (minutes) | 34.6 | 34.2 | 39.4 |
| `loop` (minutes; CPU seconds) | 42.0; 2,708 | 39.9; 2,543 | 34.0; 2,905 |
| `logic` (minutes, all corners) | 0.3 | | |

The dco bench at fast and the model and loop benches at every corner are over the 25 minutes a corner that CI allows each bench.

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
