# Noise budget

The integrated jitter of the locked loop is an estimate, built from three sources that are added as a root sum of squares: the DCO's device noise shaped by the loop, the TDC limit cycle taken from the model's own run, and an assumed reference floor. `noise_budget()` in `benches/noise.py` returns it for one divide ratio, and the model bench prints the worse of N = 6 and N = 10 as `jitter_rms_ps`. The arithmetic lives in `measure/noise.py` and is tested on its own.

## DCO

The DCO is simulated on transistors with its bias block, at the lock code and the corner's header and netlist. Its output `dco_clk` carries 15 fF in place of the divider and the output buffer. Both sit behind `dco_buf` and moved the ring by 5 ppm at 1 GHz in a trial at tt, while they would have tripled the CPU time.

We first run one copy for 19 cycles. The last cycle gives the period and twelve bias points, at equal phases from the rising crossing of `n2` at VDDA/2, which is phase zero throughout.

The impulse sensitivity function comes from one transient of two copies, one kicked with +q and the other with -q. They share a time grid, so its errors cancel in the difference of their edges. Each kick is a 10 ps triangle, and its sensitivity h (s/C, positive when it delays the edges) is the settled difference of the two copies' `n2` edges over 2q. The first kick follows 15 settling cycles.

| node kind | kicked node | kicks | charge (fC) | spacing (cycles) | stages that share it |
|---|---|---|---|---|---|
| ring | `n2` | 24 | 1 | 6 | 3 |
| pMOS tail gate | `vp` | 8 | 1 | 10 | 1 |
| nMOS tail gate | `vn` | 8 | 1 | 10 | 1 |

A kick on `vp` or `vn` decays to half in about one cycle through the DAC's diode, which sets their longer spacing. The kick on a bias node was checked against a DC current: ±1 µA into `vp` moved the frequency by ∓0.976 % (9.76 ps/fC against 9.72 ps/fC from the kicks), and into `vn` by ±0.762 % (-7.62 against -7.57 ps/fC).

Device noise comes from `.noise` at each bias point, with `n1`, `n2`, `n3`, `vp` and `vn` held by voltage sources at their transient values. The noise current into a held node is read through a 1 V/A current-controlled source. ngspice splits each device's noise into its flicker part and the rest, which we treat as white. A table is rejected when its parts do not add up to the output noise within 2 % or when any value is not finite, which is how the kit's negative thermal noise in `nfet_g5v0d10v5` shows. Neither the DCO nor the bias uses that device. KLU breaks `.noise`, so the default sparse solver is kept there.

The timing of the free-running DCO then wanders at the rate

- white: stages × mean over the cycle of h² S_white, with S_white taken at 1 MHz;
- flicker: stages × the sum over devices of (mean over the cycle of h √S_flicker)², since flicker noise is slow against the cycle;

and its timing PSD is that rate over (2πf)². The ring's devices reach only their own held node, so the stage of `n2` stands for all three.

## Loop, TDC and reference

The loop is the sampled loop with one cycle of latency. The proportional gain per cycle is α = Kp · K_DCO / f · T_ref / τ with the local DCO gain at the lock code. The PI filter adds kp/32 to its integrator, so β = α/32, and its integral term reaches the code two edges after the proportional term. When the caller gives no Kp, the bench rounds 0.125 · τ · f / (K_avg · T_ref) to 1/64, with K_avg the band's slope from fine 256 to 1792, as the sequencer's calibration would. The DCO noise is shaped by |1/(1 + G)|² and the reference by |G/(1 + G)|².

The TDC series is the phase error t_fb - t_ref that the model sees in lock, one value a reference cycle, from a run with no other noise. It is already the loop's closed-loop error, so its rms between 10 kHz and 50 MHz is its share, with no further shaping. The periodogram of the series with its mean removed gives that rms, and a series shorter than 10,000 cycles cannot resolve 10 kHz and fails.

The reference is taken as a white floor of -150 dBc/Hz at 100 MHz. That is an assumption, not a measurement.

## Assumptions

- The divider, the output buffer and the supplies add no noise here. Their jitter does not accumulate and belongs to the period bench.
- The devices' white noise is flat to several times f, so the cycle mean of h² applies.
- The poles of `vp` and `vn` lie above 50 MHz (a kick decays by half in one cycle).
- The sources are independent. The TDC limit cycle comes from a noiseless model, and the DCO noise will dither it in practice.

## Results at tt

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
