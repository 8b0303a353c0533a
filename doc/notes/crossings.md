# Block benches at the crossings

The locked corners pair slow transistors with heat and fast ones with cold, and tie the resistor and capacitor corner to the transistor corner. Each block's shortest bench is therefore run once more outside CI at the crossings that the specification's supply and temperature ranges allow:

| crossing | process | VDD and VDDA (V) | temperature (C) | R and C |
|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high |
| `fast_hot` | ff | 1.71 | 105 | low |
| `slow_low_rc` | ss | 1.71 | 105 | low |
| `fast_high_rc` | ff | 1.89 | -40 | high |

The crossings are corners of `benches/crossings.toml`, which includes the project's configuration and adds the divider deck `div_top`. It lives outside `signoff/`, so CI never runs it. `make crossings` runs every bench below with `signoff sim benches/crossings.toml BENCH --corner CROSSING`, writes one log for each run under `build/crossings/` and prints the figures. A run whose log exists is not repeated, so `make -j2 crossings` can resume after a stop. Delete `build/crossings/` to run everything again.

The bias and DCO benches at the two temperature crossings are in the notes on the bias over temperature and on the DCO range.

## Runs

- `div_top` runs N = 6, 8 and 10 with `dco_clk` at `ftop`, the DCO's highest frequency at that crossing rounded up (bench `dco`). The source and load are those of bench `div`. The make target sets `ftop` for each crossing with `--at ftop=`.
- `presc` keeps its own 2.1 and 3.5 GHz. The ring runs at 1308 MHz (`slow_cold`) and 1791 MHz (`fast_hot`) in bench `tdc_nominal`. At the passives crossings it runs as at the slow and fast corners (1299 and 2190 MHz), because the TDC cells contain no kit resistor or capacitor. 3.5 GHz therefore covers every crossing.
- `tdc_nominal` takes about 4 minutes of CPU, so it runs at the two temperature crossings alone.
- `dco` takes 9 to 17 minutes of CPU, so it runs at the two passives crossings alone.

## Results

Every figure comes from the schematic, with the benches' estimated wire loads, in one run of `make crossings`. The bias and DCO rows were run again with the compensated bias (`signoff sim benches/crossings.toml BENCH --corner X --out build/final/BENCH_X`). A run is named by its folder under `build/crossings/`. A bench is judged against the rows of the specification and the block's own targets: `ref_clk` duty 50 ± 3 %, no `CLK_OUT` pulse under 40 % of a period, `ibias` settled within 0.3 us, a divider ratio exactly N with `div_clk` high for at least 35 % of its period, a prescaler ratio of exactly 32, and a TDC step of 35 ps or less.

| bench | crossing | figures | met | run |
|---|---|---|---|---|
| refbuf | `slow_cold` | duty 48.8 %, `ref_clk` rise 489 ps, gated VDD current 4.36 uA, `ref_tdc` gated below 0.30 mV | yes | `refbuf-slow_cold` |
| refbuf | `fast_hot` | duty 49.4 %, rise 339 ps, gated current 4.50 uA, below 0.30 mV | yes | `refbuf-fast_hot` |
| refbuf | `slow_low_rc` | duty 49.4 %, rise 414 ps, gated current 4.42 uA, below 0.38 mV | yes | `refbuf-slow_low_rc` |
| refbuf | `fast_high_rc` | duty 49.4 %, rise 318 ps, gated current 4.87 uA, below 0.23 mV | yes | `refbuf-fast_high_rc` |
| bias | `slow_low_rc` | `ibias` 28.4 uA, settling 89.7 ns, VDDA 71.2 uA, off 5.0 nA | yes | `build/final/bias_slow_low_rc` |
| bias | `fast_high_rc` | `ibias` 30.4 uA, settling 15.0 ns, VDDA 77.7 uA, off 0.5 nA | yes | `build/final/bias_fast_high_rc` |
| outbuf | `slow_cold` | shortest high 55.0 %, low 45.0 %, edges 117 / 98 ps, 1.02 mW | yes | `outbuf-slow_cold` |
| outbuf | `fast_hot` | shortest high 53.0 %, low 47.0 %, edges 89 / 81 ps, 1.07 mW | yes | `outbuf-fast_hot` |
| outbuf | `slow_low_rc` | shortest high 54.3 %, low 45.6 %, edges 114 / 120 ps, 1.04 mW | yes | `outbuf-slow_low_rc` |
| outbuf | `fast_high_rc` | shortest high 53.1 %, low 46.9 %, edges 77 / 61 ps, 1.27 mW | yes | `outbuf-fast_high_rc` |
| div_top | `slow_cold`, 1.10 GHz | ratios exact within 0.0007, duty 53.9 to 67.2 %, latency at N = 10 1.15 ns | yes | `div_top-slow_cold` |
| div_top | `fast_hot`, 1.90 GHz | ratios exact within 0.0013, duty 53.0 to 64.9 %, latency 0.87 ns | yes | `div_top-fast_hot` |
| div_top | `slow_low_rc`, 1.35 GHz | ratios exact within 0.0006, duty 53.5 to 65.8 %, latency 1.18 ns | yes | `div_top-slow_low_rc` |
| div_top | `fast_high_rc`, 1.85 GHz | ratios exact within 0.0004, duty 52.9 to 65.9 %, latency 0.70 ns | yes | `div_top-fast_high_rc` |
| presc | `slow_cold` | ratio 32.0 at 2.1 and 3.5 GHz, 218 uA at 2.1 GHz, 0.82 uA held | yes | `presc-slow_cold` |
| presc | `fast_hot` | ratio 32.0 at both, 231 uA, 2.26 uA held | yes | `presc-fast_hot` |
| presc | `slow_low_rc` | ratio 32.0 at both, 232 uA, 0.93 uA held | yes | `presc-slow_low_rc` |
| presc | `fast_high_rc` | ratio 32.0 at both, 241 uA, 0.87 uA held | yes | `presc-fast_high_rc` |
| tdc_nominal | `slow_cold` | step 34.59 ps, DNL 0.155 LSB, ring 1307.8 MHz, code 4 centre 12.0 ps, widest gap 0.030 LSB | yes | `tdc_nominal-slow_cold` |
| tdc_nominal | `fast_hot` | step 25.47 ps, DNL 0.115 LSB, ring 1791.4 MHz, code 4 centre 22.5 ps, widest gap 0.034 LSB | yes | `tdc_nominal-fast_hot` |
| dco | `slow_low_rc` | 400.6 to 1301.0 MHz, band overlap 45.3 %, acquisition overlap 7.7 %, fine span 17.2 %, tracking LSB 120 ppm, drift 1.60 % | yes | `build/final/dco_slow_low_rc` |
| dco | `fast_high_rc` | 328.4 to 1809.9 MHz, band overlap 60.0 %, acquisition overlap 31.6 %, fine span 34.8 %, tracking LSB 240 ppm, drift 4.19 % | no, drift | `build/final/dco_fast_high_rc` |

The CPU time of `dco` was 8.8 minutes at `slow_low_rc` and 12.3 minutes at `fast_high_rc`. The two `tdc_nominal` runs took about 4 minutes each, and every other run took under a minute.

## Findings

- The held-code drift at `fast_high_rc` is 4.19 % (band 15), above the 4 % of the row `dco_temperature_drift`. Every band runs slower when hot, as at the fast corner (band 15 from 449.8 MHz at -40 C to 431.3 MHz at 105 C), because at ff the fall of the bias current outweighs the ring's own rise with temperature. The fast corner itself gives 4.67 % (see the note on DCO drift with temperature), so the crossing is not the worst case. No fix was made here, since it needs the bias slope or the band capacitance at every corner.
- At `slow_low_rc` band 0's fine span is 17.2 %, the lowest seen, and its acquisition window overlaps band 1's by 7.7 %. The low capacitance corner makes band 0 run fastest, where the ring is most limited by its switches. The windows still overlap, so the search can reach every frequency.
- The tracking LSB reaches 240 ppm of f at `fast_high_rc`, within the 2.5e-4 of f that the loop is designed for.
- The centre of code 4 lies 22.5 ps (0.88 LSB) after zero phase at `fast_hot`, against 9.9 to 21.6 ps at the locked corners. This is a fixed phase offset in lock and not a failure of the TDC.

## DCO with the held plates and the steered DAC

`make crossings` ran the `dco` bench again at the four crossings on commit 75fd811 (schematic), after the band bank's off plates were held and the DAC was steered and segmented. The other blocks were not run again.

| crossing | band 15 fine 0, band 0 fine 2047 (MHz) | band overlap, window overlap (%) | tracking LSB (ppm) | fine span (%) | drift (%) |
|---|---|---|---|---|---|
| `slow_cold` | 231.9, 1055.6 | 60.0, 29.9 | 175 | 30.2 | 4.10 |
| `fast_hot` | 473.2, 1825.8 | 55.5, 25.6 | 180 | 22.7 | 1.70 |
| `slow_low_rc` | 399.2, 1313.0 | 49.0, 13.7 | 123 | 18.1 | 2.52 |
| `fast_high_rc` | 328.8, 1784.6 | 62.8, 35.8 | 235 | 35.5 | 3.45 |

The range rows hold at every crossing. The drift misses 4 % at `slow_cold`, so `signoff sim` exits with an error there and make keeps its log as `build/crossings/dco-slow_cold.log.part`. The fine span at `slow_low_rc` is 18.1 % (17.2 % before), still the lowest seen.
