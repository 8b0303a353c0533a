# Logic: acquisition with two cycles of latency

## What was seen

The second TDC capture stage (note on a late TDC bit at the one-hot capture) moves `fine` two reference edges after the sample instead of one. With the loop gain lowered to alpha = 0.1025 for that latency, the tracking gear is as designed, but the acquisition gear kept its factors of 4 (proportional) and 16 (integral) and its 32-sample bound. The model bench at tt then failed 19 checks. Eleven cold starts did not lock within 3000 cycles and six relocks failed, where the same bench had passed every case with one cycle of latency.

A cold start enters TRACK up to 1.4 % off in frequency, because the interpolated preset misses the lock code by up to about 115 fine LSB. With two cycles of latency the phase crosses the seven in-range codes in one or two samples and the correction arrives after it, so the loop swings between the saturated ends for tens of samples at a time. The integrator pulls the frequency in only while the gear lasts. After the 32-sample bound the tracking gear moves the integrator by less than 0.5 LSB a sample and settled into a swing of about 100 samples that never locked.

## Runs

Model bench (`benches/model.py --params tests/cases/params_tt.json`, schematic parameter set of tt, 45 cases), with the RTL of this branch and only the gear settings changed. The failed checks include one for the step response, whose sampled-loop reference still has one cycle of latency. The extra cases are relocks at N = 6 and 9 (both drifts, four offsets) and cold starts at N = 7, 8 and 9 (four entry phases), run with the same model.

| gear factors | `SAT_WEIGHT` | bound | failed checks | extra cases failed (of 28) |
|---|---|---|---|---|
| 4, 16 | 7 | none | 43 | not run |
| 4, 16 | 7 | 32 | 19 | not run |
| 4, 16 | 7 | 64 | 9 | 7 |
| 4, 8 | 7 | none | 22 | not run |
| 4, 8 | 7 | 32 | 8 | 4 |
| 2, 16 | 7 | none | 43 | not run |
| 2, 8 | 7 | none | 2 | 0 |
| 2, 8 | 7 | 32 | 14 | 9 |
| 2, 8 | 7 | 64 | 30 | not run |
| 2, 8 | 7 | 128 | 28 | not run |
| 2, 4 | 7 | 32 | 32 | not run |
| 2, 4 | 7 | 64 | 17 | not run |
| 1, 4 | 7 | 32 | 23 | not run |

With factors 2 and 8 and no bound, the weight of a saturated code was then run over all 73 cases (the 45 and the 28 extra) at tt, and at fast for the weights near the best.

| `SAT_WEIGHT` | cases failed at tt | cases failed at slow | cases failed at fast |
|---|---|---|---|
| 3 | 19 | not run | not run |
| 4 | not run | not run | 15 |
| 5 | 0 | 0 | 5 |
| 6 | not run | not run | 9 |

The cases that fail are sensitive to small changes (a bound of 64 failed more checks than one of 32), so the table shows the trend, not a margin.

## Fix

The acquisition gear now uses factors 2 and 8 (`ACQUIRE_P_SHIFT` = 1, `ACQUIRE_I_SHIFT` = 3), `SAT_WEIGHT` is 5, and the gear bound is a parameter that is off by default (`MAX_CYCLES` = 0). Every bound we ran, from 32 to 128 samples, cut short cold starts that need the gear for 200 to 450 samples. The TRACK time-out still ends a gear that never finds 8 in-range codes. The swing that the bound was added for, at N = 6 and 9 with a local DCO gain above the GAIN count's, did not appear in the relocks at those ratios with the new factors.

## Result and open cases

With these settings the model bench (45 cases at each corner, schematic parameter sets) gives:

| corner | failed checks | worst cold start (us) | worst relock (us) |
|---|---|---|---|
| tt | 1, the step response against the sampled loop (29.5 %) | 13.99 | 2.28 |
| slow | 0 | 13.07 | 2.04 |
| fast | 4, three cold starts and the step response (41.0 %) | not given | 2.43 |

At fast, cold starts at N = 10 from entry phases 2, 3 and 5 (and, among the extra cases, N = 8 from phases 2 and 4) do not lock within 3000 cycles. The trace of one shows the sign memory taking a slip just after a fast crossing from code 8 through an in-range code to code 0 and then pushing `fine` the wrong way for about 80 samples. Cold starts also take longer than before, up to 14 us at tt against the 15 us allowed, because acquisition takes 2 to 4.5 us and GAIN 1.7 us more without a band move.

The logic bench's `relock_warmed` case fails at tt and fast. Lock is lost while the DCO drifts 3 % over 1000 reference cycles before the standby, since the lower alpha and the extra cycle raise the phase error of a frequency ramp. The same case with a 2 % drift over the same cycles passes at tt and fast, and the 3 % case passes at slow.

## In-range codes at the full factor

With these settings the loop bench's transistor check failed at tt and slow (schematic, the CI run on commit 987d99b): the check starts at the DCO start, and the DCO speeds up by 1,951 ppm over the 20 reference cycles after a start at tt (block characterisation of the parameter sets in `tests/cases`), so after the 2 tau step the error grew from -54.3 to -78.4 ps at tt and from -69.0 to -129.0 ps at slow. The proportional factor of 2 moved `fine` by 8 codes on the step, where the first loop moved it by 18.

A saturated code and an in-range code need different factors. The saturated kick must not carry the phase across the TDC's range within the two cycles of latency, while an in-range code can take the factor of 4, since 4 alpha = 0.41 leaves the linear loop stable with two cycles of latency (largest pole radius 0.93 with g_i = 8). The acquisition gear now applies 4 to codes 1 to 7 and keeps 2 for codes 0 and 8 (`ACQUIRE_P_SHIFT` = 2, `ACQUIRE_SATURATED_P_SHIFT` = 1).

| settings (model, committed parameter sets, 133 cases; loop bench at tt, schematic) | failed checks tt / fast | worst cold start tt / fast (us) | worst relock tt / fast (us) | `step_error_pct` tt / fast | check at tt |
|---|---|---|---|---|---|
| g_p 2 for every code | 0 / 0 | 14.23 / 14.53 | 2.34 / 2.80 | 24.9 / 3.4 | error -54.3 to -78.4 ps, no lock |
| g_p 4 for codes 1 to 7, 2 for codes 0 and 8 | 0 / 0 | 14.11 / 13.42 | 2.14 / 2.89 | 14.0 / 12.6 | error -54.3 to -30.0 ps, lock |
| g_p 4 for every code | not run / 57 | | | | |
| g_p 2 for every code, g_i 16, `SAT_WEIGHT` 3 | not run / 0 | / 13.92 | / 2.97 | / 7.9 | error -54.3 to -71.6 ps, no lock |
