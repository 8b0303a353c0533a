# IGLA

IGLA is an integer-N all-digital PLL for the general clock of a SKY130 system on chip. It multiplies a 100 MHz reference by N = 6 to 10 and gives 600 MHz to 1.0 GHz from a three-stage current-starved ring DCO, at 1.8 V ± 5 % from -40 to 105 °C.

The phase detector is a single-latch TDC: the divided clock runs down an inverter line of eight taps, and eight StrongARM flip-flops with NAND set-reset latches sample the taps on the reference edge. Closed through a multiplexer that adds one inversion, the same line becomes a ring whose period, divided by 32 in a TSPC prescaler, gives the TDC step in seconds. The logic (SystemVerilog on sky130_fd_sc_hd, clocked by the reference) decodes the TDC code and runs a proportional-integral filter on an 11-bit current DAC, while a 4-bit cap_mim_m3_1 bank sets the band.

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

Every figure below comes from the schematic (nothing is drawn yet), at the corners of the specification: tt (1.80 V, 27 °C), slow (ss, 1.71 V, 105 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). Each table names its run.

### Loop at N = 10 (bench `loop`, two-run form)

Figures from `signoff sim signoff/igla.toml loop --corner CORNER` on the code of this tree. The settling run is behavioural around the real RTL, fitted to the transistor blocks at the corner. The check is every block as transistors with the RTL co-simulated.

| figure | tt | slow | fast |
|---|---|---|---|
| preset band and fine code (from the bench's band search) | 3, 888 | 1, 1608 | 8, 1037 |
| K_DCO at 1 GHz (kHz per tracking LSB) | 162.8 | 102.6 | 220.2 |
| TDC step from the ring period (ps) | 26.1 | 33.8 | 19.9 |
| settling run: lock after the start (reference cycles) | 43 | 50 | 62 |
| settling run: 2 tau step settled within 0.75 tau (ns) | 80 | 130 | 60 |
| settling run: mean phase error at the end (ps) | 12.1 | 15.6 | 5.8 |
| check: DCO edges in every divider period | 10 | 10 | 10 |
| check: first and last feedback error, lag positive (ps) | 654, 557 | 1240, 1990 | 248, 831 |
| check: fine code at the start and the end | 887, 954 | 1607, 1673 | 1037, 968 |
| check: correction of the right sign | yes | no | no |
| `lock` (settling run locked and settled, and the check passed) | 1 | 0 | 0 |
| analog power over the check's last 3 cycles, `CLK_OUT` still gated (mW) | 1.75 | 1.58 | 1.99 |
| CPU time of the bench (s) | 725 | 635 | 854 |

At slow the DCO runs slow for its first cycles after the held start, so the lag still grew while the code rose the right way. At fast the typical gain is too high for the 20 ps step, and the acquisition gear swung the phase across the whole TDC range in one cycle. Both stand in `signoff/pending` under `lock_corners`.

### Blocks

DCO loaded by the divider at N = 10 and the output buffer into 200 fF, all 16 bands at fine 0 and 2047 (bench `dco`). Runs: `signoff sim signoff/igla.toml dco --corner tt` and `--corner fast` on the code of this tree, and the slow corner from the last whole `signoff run` (whose tt and fast runs were stopped by the then 30-minute limit).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 396.9 | 315.7 | 514.3 | at most 600 |
| highest frequency, band 0 fine 2047 (MHz) | 1508.6 | 1135.8 | 2063.8 | at least 1000 |
| smallest overlap of adjacent bands (%) | 65.3 | 54.5 | 59.7 | at least 10 |
| smallest overlap of adjacent acquisition windows (%) | 41.5 | 23.0 | 29.1 | |
| largest tracking LSB (ppm of f) | 203 | 152 | 252 | plan 150 |
| smallest fine span (% of band centre) | 27.6 | 21.9 | 22.1 | plan 25 |

| figure | tt | source and run |
|---|---|---|
| TDC step from its thresholds (ps) | 27.1 to 27.5 | `tdc` bench, 10 mismatch samples, the last `signoff run` |
| TDC differential nonlinearity, worst of 10 samples (LSB) | 0.27 | same run, row `tdc_dnl` (limit 0.5) |
| calibration ring, prescaler ratio | 1675 MHz, 32 | `signoff sim signoff/igla.toml tdc --corner tt`, nominal devices, run while the TDC was designed |

The whole transistor loop (every block as transistors and the RTL co-simulated, 100 reference cycles) ran for more than 60 minutes of CPU at tt without finishing, so the loop rows use the specification's two-run form. The settling run closes the loop around the real RTL with a behavioural DCO and divider whose gain, preset code, TDC step, start delays and first divider edge are measured on the transistor blocks at the same corner. The transistor check then runs every block as transistors for ten reference cycles from the synchronous start and must show N DCO edges in every divider period and a correction of the right sign. `make loop-full` runs the whole transistor loop outside CI.

Rows that are not met or not built yet stand in `signoff/pending` with their reason, and the design failures met on the way are in `doc/notes/`.

## Sign-off

The project's sign-off is `signoff`, a command that comes with the design machine (`signoff help`). The project needs it, and no registry serves it. It runs every bench of `signoff/igla.toml` at the locked corners and holds each figure to the specification's limits in `signoff/igla.limits.toml`, a locked copy that is never edited here. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which CI prints.

## Set-up and use

The machine needs the tools of a SKY130 analog flow on PATH (xschem, ngspice 45 with XSPICE and `ivlng`, Icarus Verilog, Yosys, `signoff`), the kit in `$PDK_ROOT/sky130A`, GNU make and Python 3 with the packages of `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make loop    # the typical-corner transistor loop, printing its figures
python3 -m pip install -r requirements.txt && make test    # the tests: pytest, then signoff run on each configuration
```

`make test` is what CI runs (`.ci/run`). `make netlists` writes the leaf cells' SPICE from the schematics, and `signoff sim signoff/igla.toml BENCH --corner tt` runs one bench at one corner.

## Tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the levels above the leaf cells (`dco`, `div`, `tdc`, `presc`, `igla_analog`) |
| `rtl/` | the control logic, and the wrapper that co-simulates it in ngspice |
| `benches/` | ngspice decks, the loop bench and the post scripts |
| `measure/` | the measurement code that turns waveforms into figures |
| `tests/` | pytest tests of the measurement code and directed tests of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, block notes and design failures (`doc/notes/`) |
