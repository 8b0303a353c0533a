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

The table is filled from the last `signoff run` when it has finished.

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
