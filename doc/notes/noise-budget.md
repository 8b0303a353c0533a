# Noise budget

The integrated jitter of the locked loop is an estimate, built from three sources that are added as a root sum of squares: the DCO's device noise shaped by the loop, the TDC limit cycle taken from the model's own run, and an assumed reference floor. `noise_budget()` in `benches/noise.py` returns it for one divide ratio, and the model bench prints the worse of N = 6 and N = 10 as `jitter_rms_ps`. The arithmetic lives in `measure/noise.py` and is tested on its own.

## DCO

The DCO is simulated on transistors with its bias block, at the lock code and the corner's header and netlist. Its output `dco_clk` carries 15 fF in place of the divider and the output buffer. Both sit behind `dco_buf` and moved the ring by 5 ppm at 1 GHz in a trial at tt, while they would have tripled the CPU time.

We first run one copy for 14 cycles. The last cycle gives the period and twelve bias points, at equal phases from the rising crossing of `n2` at VDDA/2, which is phase zero throughout.

The impulse sensitivity function comes from transients of two copies, one kicked with +q and the other with -q. They share a time grid, so its errors cancel in the difference of their edges. Each kick is a 10 ps triangle, and its sensitivity h (s/C, positive when it delays the edges) is the settled difference of the two copies' `n2` edges over 2q. The ring kicks and the bias kicks run as two transients side by side, and the device noise run follows the shorter one, so a budget runs at most two ngspice processes at once. In each transient the first kick follows 10 settling cycles.

| node kind | kicked node | kicks | charge (fC) | spacing (cycles) | stages that share it |
|---|---|---|---|---|---|
| ring | `n2` | 24 | 1 | 4 | 3 |
| pMOS tail gate | `vp` | 8 | 1 | 7 | 1 |
| nMOS tail gate | `vn` | 8 | 1 | 7 | 1 |

A kick on `vp` or `vn` decays to half in about one cycle through the DAC's diode, which sets their longer spacing. The kicks read a shift on the last two edges before the next kick, so a spacing needs at least four cycles. With the spacings of the table the ISF means and the jitter of a budget at tt stayed within 2 % and 0.01 ps of those with spacings of 6 and 10 cycles and 15 settling cycles (see "Run time"). Four kicks on each bias node instead of eight moved the mean of `vn` by 8 %, so the bias kicks keep their count. The kick on a bias node was checked against a DC current: ±1 µA into `vp` moved the frequency by ∓0.976 % (9.76 ps/fC against 9.72 ps/fC from the kicks), and into `vn` by ±0.762 % (-7.62 against -7.57 ps/fC).

Device noise comes from `.noise` at each bias point, with `n1`, `n2`, `n3`, `vp` and `vn` held by voltage sources at their transient values. The noise current into a held node is read through a 1 V/A current-controlled source. ngspice splits each device's noise into its flicker part and the rest, which we treat as white. A table is rejected when its parts do not add up to the output noise within 2 % or when any value is not finite, which is how the kit's negative thermal noise in `nfet_g5v0d10v5` shows. Neither the DCO nor the bias uses that device. KLU breaks `.noise`, so the default sparse solver is kept there.

The timing of the free-running DCO then wanders at the rate

- white: stages × mean over the cycle of h² S_white, with S_white taken at 1 MHz;
- flicker: stages × the sum over devices of (mean over the cycle of h √S_flicker)², since flicker noise is slow against the cycle;

and its timing PSD is that rate over (2πf)². The ring's devices reach only their own held node, so the stage of `n2` stands for all three.

## Loop, TDC and reference

The loop is the sampled loop with two cycles of latency, since the TDC bits are captured raw and then once more before the filter reads them. The code of reference edge k moves fine on edge k + 2. The proportional gain per cycle is α = Kp · K_DCO / f · T_ref / τ with the local DCO gain at the lock code. The PI filter adds kp/32 to its integrator, so β = α/32, and its integral term reaches the code two edges after the proportional term. The capture delays both terms alike, so that delay stays at two edges. When the caller gives no Kp, the bench rounds 0.1025 · τ · f / (K_avg · T_ref) to 1/64, with K_avg the band's slope from fine 256 to 1792, as the sequencer's calibration would. The DCO noise is shaped by |1/(1 + G)|² and the reference by |G/(1 + G)|².

The TDC series is the phase error t_fb - t_ref that the model sees in lock, one value a reference cycle, from a run with no other noise. It is already the loop's closed-loop error, so its rms between 10 kHz and 50 MHz is its share, with no further shaping. The periodogram of the series with its mean removed gives that rms, and a series shorter than 10,000 cycles cannot resolve 10 kHz and fails.

The reference is taken as a white floor of -150 dBc/Hz at 100 MHz. That is an assumption, not a measurement.

## Assumptions

- The divider, the output buffer and the supplies add no noise here. Their jitter does not accumulate and belongs to the period bench.
- The devices' white noise is flat to several times f, so the cycle mean of h² applies.
- The poles of `vp` and `vn` lie above 50 MHz (a kick decays by half in one cycle).
- The sources are independent. The TDC limit cycle comes from a noiseless model, and the DCO noise will dither it in practice.

## Results at tt

Bench `dac_noise` at tt (`signoff sim signoff/igla.toml dac_noise --corner tt`, schematic), with the committed parameters of `tests/cases/params_tt.json`, the synthetic limit cycle of `tests/cases/tdc_limit_cycle.txt` and the lock codes 3, 1097 and 10, 1144 (see "Noise bench: lock codes that no longer reached 600 MHz"). The earlier column is the bench of commit 1184ae2 run with the same parameters and lock codes: one cycle of loop latency, α aimed at 0.125, kick spacings of 6 and 10 cycles after 15 settling cycles, one run after the other. The present column is commit bdef08f. Every figure is an estimate.

| figure | N = 10, earlier | N = 10, present | N = 6, earlier | N = 6, present |
|---|---|---|---|---|
| DCO frequency in the run (MHz) | 1000.6 | 1000.4 | 601.6 | 601.5 |
| Kp (tracking LSB per TDC step), α | 2.234, 0.116 | 1.828, 0.095 | 1.969, 0.114 | 1.625, 0.094 |
| ring ISF, mean and rms (ps/fC) | 0.191, 1.475 | 0.194, 1.477 | 0.159, 1.415 | 0.159, 1.415 |
| `vp` ISF, mean (ps/fC) | 2.963 | 2.964 | 3.281 | 3.283 |
| `vn` ISF, mean (ps/fC) | -2.127 | -2.120 | -2.219 | -2.178 |
| free-running DCO at 1 MHz (dBc/Hz) | -90.83 | -90.84 | -94.65 | -94.67 |
| flicker corner of the DCO (kHz) | 438 | 437 | 442 | 439 |
| DCO in the loop (ps rms) | 6.39 | 7.52 | 6.91 | 8.09 |
| of which ring, `vp`, `vn` (ps rms) | 2.72, 4.78, 3.25 | 3.18, 5.63, 3.85 | 2.64, 5.36, 3.47 | 3.09, 6.29, 4.04 |
| TDC limit cycle, synthetic (ps rms) | 7.56 | 7.56 | 7.56 | 7.56 |
| reference floor (ps rms) | 0.15 | 0.14 | 0.15 | 0.14 |
| total (ps rms) | 9.90 | 10.66 | 10.24 | 11.07 |
| CPU time of the noise runs (s) | 115.0 | 74.2 | 121.9 | 80.9 |

The α in the table is the one that the loop gets from the local gain at the lock code, which lies below the band's average gain that sets Kp. The second cycle of latency and the lower α raise the DCO's share by about 1.1 ps at both ratios, and the worst case moves from 10.24 to 11.07 ps at N = 6. The TDC share is the synthetic series of the earlier loop (a cycle model at one cycle of latency and Kp = 134/64), so it does not follow the loop change here. The model bench takes its own locked series.

A variant with the integral term three edges behind the proportional one, instead of two, gives 10.74 ps at N = 10 and 11.15 ps at N = 6 on the same measurement, 0.07 to 0.08 ps more.

## Run time

The kick transients dominate. They ran 319 DCO cycles at 200 steps a cycle one after the other, and now run 106 and 122 cycles side by side (ring, then `vp` and `vn`), with the device noise run after the shorter one. On the same bench code at tt with the present loop, the present kick settings moved the budget from that of the earlier settings by -0.012 ps at N = 10 and +0.004 ps at N = 6, and no ISF mean by more than 2 %. The mean of `vn` at N = 6 moved by 1.8 % between the two columns of the table for another reason: the bias kicks now follow 10 settling cycles instead of the ring kicks, while the filtered gate of the DAC still drifts.

| run, tt | earlier | present |
|---|---|---|
| DCO cycles simulated a ratio (free run and kicks) | 338 | 242 |
| CPU time a ratio (s) | 115 to 122 | 74 to 81 |
| wall time of the bench, both ratios (min) | 4.1 | 1.5 |

The model bench runs the same budget at N = 6 and N = 10, so its noise part takes the same CPU time. CPU time depends on the load, and these runs shared the eight cores with other simulations at a load average of 6 to 9.

## First trial at tt

Noise trial at tt: `python3 benches/noise.py` run by `signoff sim --corner tt` through a temporary command bench, on the schematic, commit 7613857, with the trial parameters of `tests/cases/noise_params_tt.json` and the synthetic limit cycle of `tests/cases/tdc_limit_cycle.txt`. Every figure is an estimate.

| figure | N = 10 | N = 6 |
|---|---|---|
| lock code (band, fine) | 3, 888 | 12, 1152 |
| DCO frequency in the run (MHz) | 996.95 | 600.29 |
| Kp (tracking LSB per TDC step), α | 1.984, 0.127 | 1.734, 0.124 |
| ring ISF, mean and rms (ps/fC) | 0.41, 2.24 | 0.27, 1.93 |
| `vp` ISF, mean (ps/fC) | 9.72 | 10.50 |
| `vn` ISF, mean (ps/fC) | -7.57 | -7.21 |
| free-running DCO at 1 MHz (dBc/Hz) | -77.1 | -80.4 |
| flicker corner of the DCO (kHz) | 90 | 85 |
| DCO in the loop (ps rms) | 31.1 | 36.0 |
| of which ring, `vp`, `vn` (ps rms) | 3.9, 30.1, 6.7 | 3.5, 35.2, 6.6 |
| TDC limit cycle, synthetic (ps rms) | 7.56 | 7.56 |
| reference floor (ps rms) | 0.15 | 0.15 |
| total (ps rms) | 32.0 | 36.7 |
| CPU time of the noise runs (s) | 132 to 173 | 155 to 192 |

The worst case is N = 6 at 36.7 ps, far above the specification's 15 ps. The DCO dominates through its bias mirror (see the note on the DCO phase noise set by the bias mirror). The synthetic TDC series is a cycle model of the PI filter at τ = 26.1 ps, K_DCO = 162.8 kHz and Kp = 134/64, with the lock code 0.37 LSB from a DAC code. Its rms of 7.56 ps sits close to τ/√12.

`benches/plot_noise.py` draws the curves of a run by source from its `noise_curves.json`. `doc/plots/phase_noise.png` now shows the run after the mirror fix (see the note on the DCO phase noise set by the bias mirror).

## Use from the model bench

A bench in `benches/` finds `noise.py` beside it on its path:

```
import noise as noise_bench
budget = noise_bench.noise_budget(setup, band, fine, divide, params, tdc_error_s, kp=None)
```

| argument | meaning |
|---|---|
| `setup` | as `environment()` of the loop bench (folder, header, netlist, vdd, vdda, corner) |
| `band`, `fine` | the lock code at this divide ratio |
| `divide` | 6 or 10 |
| `params` | the block parameters of the corner (`dco.fine_points`, `dco.hz`, `dco.local`, `tdc.tau_s`) |
| `tdc_error_s` | phase error in lock, seconds, at least 10,000 reference cycles |
| `kp` | filter gain in tracking LSB per TDC step (the RTL's code over 64), or None for the calibrated value |

| result | meaning |
|---|---|
| `jitter_rms_ps` | total, 10 kHz to 50 MHz |
| `dco_ps`, `tdc_ps`, `reference_ps` | each source in the loop |
| `dco_free_ps`, `dco_free_1mhz_dbc`, `flicker_corner_hz` | the free-running DCO |
| `isf` | per node kind: ISF mean and rms (ps/fC) and its share in the loop (ps rms) |
| `loop` | Kp, α, β, local K_DCO and τ used |
| `curves` | phase noise (dBc/Hz) of each source on the output, with its offset grid |
| `cpu_s` | CPU time of the ngspice runs |

Each call writes its decks, logs and tables into `setup["folder"]` and raises `BenchError` or `MeasureError` when a run or a table fails. The model bench prints the larger `jitter_rms_ps` of the two calls.
