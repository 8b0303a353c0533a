# DCO phase noise set by the bias mirror

The first noise budget at tt gave 32 ps rms at N = 10 and 37 ps rms at N = 6, against the specification's 15 ps and the plan's 7 ps for the DCO. The ring's own devices were not the problem. Almost all of the DCO's share came through `vp`, the gate of the pMOS tails.

## Cause

The tails mirrored the DAC current from the diode `MPD` with a ratio of 13 to 2 in each of the three stages. Any noise current into `vp` therefore moved the ring current, and a charge of 1 fC on `vp` shifted the output by 9.7 ps. The white noise current into `vp` was 20 pA/√Hz. Its largest parts were the bias block's own devices (`xm3`, `xm6`, `xm7`, `xm4` and the `res_high_po` body), which reached `vp` through `MD` and `MBASE` with a gain of two, then `MD` itself, then the flicker noise of `MPD`. Their flicker corner is near 85 kHz, so most of the jitter lay between that corner and the loop bandwidth, where the loop cannot remove it.

## Fix

Two changes were made in `dco_dac`:

- The gate of `MBASE` and the DAC units (`vb`) is filtered from the `ibias` diode (`vb_diode`) by a `res_xhigh_po` string of 20 MΩ (ten segments of 350 um) and a 30 x 30 um MIM capacitor, which with the unit gates gives a corner of 1.34 kHz. The bias block and `MD` no longer reach `vp` in the loop's band.
- The control diodes carry twice the current at half the tail ratio. `MPD`, `MPM` and `MND` have four devices instead of two, so the stage tails are 3.25 times the diodes, and `MD` has two devices of 3.65 um, so `MBASE` carries about four times `ibias` and each unit about twice its former current. `MBASE` was narrowed to 3.7 um to hold the tail current at fine 0.

While the DCO is stopped (`dco_start` low, which covers BIAS, WAKE and the restart before every count window), `MFAST` shorts the resistor. The start after BIAS_WAIT then finds `vb` settled. `MDUMMY`, half as wide, turns on just after `MFAST` turns off and takes back most of its channel charge. The body of the resistor string is tied to `vb`, as explained in the note on the mirror gate pulled by the filter resistor.

Doubling the current in the DAC branch halves the noise power that `MBASE`, the units and `MPD` put into the tails, although each device is noisier. The same holds for `MPM` and `MND` on the `vn` side. By the diode currents, the cost is about 115 uA more from VDDA at mid-scale.

## Results at tt

All figures below come from the schematic at tt. The noise figures are estimates from bench `dac_noise` (`python3 benches/noise.py` with the trial parameters `tests/cases/noise_params_tt.json`, the synthetic TDC series and lock codes 3, 888 and 12, 1152), commit dbd64fb. The "as drawn" column is the first noise trial of the noise budget note, commit 7613857.

| jitter estimate (ps rms) | as drawn, N = 10 | as drawn, N = 6 | fixed, N = 10 | fixed, N = 6 |
|---|---|---|---|---|
| ring stages | 3.9 | 3.5 | 4.0 | 3.5 |
| `vp` (DAC, `MPD`, bias block) | 30.1 | 35.2 | 6.4 | 7.2 |
| `vn` (`MND`, `MPM`) | 6.7 | 6.6 | 4.8 | 4.7 |
| DCO in the loop | 31.1 | 36.0 | 9.0 | 9.3 |
| TDC limit cycle, synthetic | 7.56 | 7.56 | 7.56 | 7.56 |
| reference floor | 0.15 | 0.15 | 0.15 | 0.15 |
| total | 32.0 | 36.7 | 11.7 | 12.0 |

| other figure | fixed, N = 10 | fixed, N = 6 |
|---|---|---|
| `vp` ISF, mean (ps/fC) | 4.86 | 5.20 |
| `vn` ISF, mean (ps/fC) | -3.82 | -3.59 |
| free-running DCO at 1 MHz (dBc/Hz) | -87.6 | -91.8 |
| flicker corner of the DCO (kHz) | 318 | 335 |
| CPU time of the noise runs (s) | 236 | 296 |

The model bench at tt (`signoff sim signoff/igla.toml model --corner tt`, schematic, commit ea274aa), which takes the TDC series from the model's own locked runs and the lock codes it reached, gives 11.96 ps at N = 6 and 11.06 ps at N = 10 (`jitter_rms_ps` = 11.96, against 38.2 ps in the CI run before the fix). The same run gives bandwidths of 2.83 and 3.26 MHz, a cold start of 9.47 us and the same 8 failed warm-up checks as before, in 25 CPU-minutes.

With the filter alone (commit 0268a36, tail ratio still 6.5) the total was 14.5 ps at N = 10 and 15.3 ps at N = 6, as the arithmetic of the first trial had predicted. The mirror change then took the `vp` share from 10.9 to 7.2 ps at N = 6.

The largest sources into `vp` are now the white noise of `MBASE` (5.5 pA/√Hz), `MPD` (3.8 pA/√Hz white and 4.1 pA/√Hz flicker at 1 MHz) and the units of `fine10` (3.4 pA/√Hz), and into `vn` those of `MND` and `MPM`. Halving the tail ratio once more would take about 30 % more off `vp` and `vn`, for about 230 uA more.

Note that the body of a `res_xhigh_po` resistor is a behavioural resistor in the kit, so `.noise` leaves out its thermal noise. Scaled from the segments' end resistances, which do appear, it puts 0.84 pA/√Hz into `vp` at 1 MHz and adds 0.6 ps rms in the loop at N = 6, which changes the total by less than 0.1 ps.

`doc/plots/phase_noise.png` shows the curves of the fixed run by source.

## Results at slow and fast

Benches `dac_noise_slow` and `dac_noise_fast` run the same budget at their corners (schematic, commit dbd64fb), with each corner's committed parameters in `tests/cases` and the typical corner's synthetic TDC series. The N = 10 lock codes are those of the block characterisation, and the N = 6 codes were read off the committed frequency tables. The TDC share at those corners is therefore only a stand-in, and it would scale roughly with the TDC step (about 9.8 ps at slow and 5.7 ps at fast). The first column of each corner is the model bench of the whole CI run, before the fix.

| jitter estimate (ps rms) | slow, before | slow, N = 10 | slow, N = 6 | fast, before | fast, N = 10 | fast, N = 6 |
|---|---|---|---|---|---|---|
| lock code (band, fine) | | 0, 692 | 6, 801 | | 8, 1029 | 15, 423 |
| ring, `vp`, `vn` | | 3.9, 5.5, 3.4 | 3.8, 7.0, 4.0 | | 3.9, 6.7, 5.6 | 4.6, 8.9, 6.7 |
| DCO in the loop | | 7.5 | 8.9 | | 9.5 | 12.1 |
| total | 34.6 (N = 6) | 10.7 | 11.7 | 38.4 (N = 6) | 12.2 | 14.3 |
| CPU time of the noise runs (s) | | 300 | 267 | | 275 | 266 |

The model bench at fast (`signoff sim signoff/igla.toml model --corner fast`, schematic, commit e711137), with its own TDC series and lock codes, gives 14.41 ps at N = 6 and 11.41 ps at N = 10, against 38.4 ps before the fix. That meets the specification's 15 ps with little margin. The same run gives bandwidths of 3.59 and 2.89 MHz, a cold start of 9.75 us and the same 6 failed warm-up checks as before.

The worst case is now N = 6 at fast, in band 15 near the low end of its fine range, where the diodes run at their lowest current.

## Start and code steps

Bench `dac_start` (tt, schematic) enables the bias and the DCO together, starts the DCO 320 ns later at band 3, fine 924, and steps `fine4` down and back up. The drift is the spread of the mean frequency over reference cycles 1 to 19 after the start, and the code step's time is the time to 63 % of its settled change in period, with the drift before the step taken out.

| figure | as drawn (commit 6bd10ed) | fixed (commit dbd64fb) |
|---|---|---|
| `vb` below its final value at the start (ppm) | 100 | 519 |
| frequency drift, reference cycles 1 to 19 (ppm) | 2757 | 2496 |
| first reference cycle against the 20th (ppm) | 6630 | 6542 |
| step of -16 codes, size (ppm) and 63 % time (ns) | -2758, 3.80 | -2574, 2.04 |
| step of +16 codes, size (ppm) and 63 % time (ns) | 2648, 4.59 | 2556, 2.49 |
| CPU time of the bench (s) | 428 | 477 |

The code step is faster because `MPD` runs at twice the current. Its 63 % time is two to five DCO periods in both versions, far shorter than the three reference cycles seen in the loop bench, so the pole at `vp` does not explain those.

The charge injection of `MFAST` and `MDUMMY` is seen as a step of about -40 uV on `vb` at the start, of which the switches' own share is about -6 uV. After it `vb` still sags by 0.94 mV over about 150 ns and then stays about 1.3 mV below `vb_diode`. It returns with the filter's time constant of about 120 us, a ramp of roughly 30 ppm/us in frequency at first, which the integrator follows. The same sag follows every restart, so the counts of the calibration see it too. Its cause is not yet known. Scratch copies of the bench with `run` held low gave the same 0.87 mV by 160 ns after the switch opened, also with the resistor string removed, so it comes from neither the ring nor the resistor. Without `MDUMMY` the step at the start was -131 uV instead of -6 uV, and the sag was unchanged.

Bench `dac_current` copies the tails from `vp` and `vn` into a source at mid-supply, with the ring held and the `bias` cell's `ibias`.

| tail current (uA) | as drawn, fine 0 | as drawn, fine 2047 | fixed, fine 0 | fixed, fine 2047 |
|---|---|---|---|---|
| pMOS tail, tt | 258.6 | 473.9 | 258.7 | 475.6 |
| pMOS tail, slow | 261.1 | 435.0 | 261.4 | 442.6 |
| pMOS tail, fast | 257.9 | 530.6 | 257.7 | 523.0 |
| nMOS tail, tt | 279.0 | 497.0 | 279.1 | 498.7 |

The filter corner is 1.34 kHz at tt, 1.13 kHz at slow and 1.63 kHz at fast.
