# Model: cold starts and relocks at every ratio

## What happened
The model bench ran its cold starts at N = 6 and 10 only and its relocks at N = 10 only, and it checked a cold start only for lock within 3000 cycles. With both kinds at every ratio from 6 to 10 and each case held to its own limit (15 us and 3 us), the RTL of commit 1184ae2 failed 6, 3 and 4 checks at tt, slow and fast (model, committed parameter sets, `python3 benches/model.py --params tests/cases/params_CORNER.json`, 133 cases a corner):

| corner | failed case | figure |
|---|---|---|
| tt | `relock_n7_down_1.4ns` | relock 5.15 us |
| tt | `relock_n8_up_0.5ns`, `0.7ns`, `0.9ns`, `relock_n9_up_0.5ns`, `0.7ns` | no relock in 1000 cycles |
| slow | `coldstart_n9_p3` | cold start 15.20 us |
| slow | `relock_n8_up_0.7ns`, `0.9ns` | no relock in 1000 cycles |
| fast | `relock_n6_up_0.5ns`, `0.9ns`, `relock_n6_down_0.1ns`, `1.4ns` | no relock in 1000 cycles |

Every case at N = 10 passed, and so did every case at N = 6 but the four relocks at fast, which is why the earlier bench saw none of this.

## Cause
At the ratios that miss, the DCO gain about the lock code is larger than the average that the GAIN counts measure, so alpha is higher than designed. After a 1 % drift the loop swings between saturated codes of both signs, the acquisition gear never sees eight codes in range in a row, and the 500-cycle time-out sends it back to SEARCH. The slow cold start at N = 9 is late because GAIN moves one band and repeats both of its 256-cycle counts.

## Fix
The bench now holds every ratio, so these cases stay in as failures until the RTL fixes them. Branch `logic` bounds the acquisition gear at 32 cycles and chooses the band on 64-cycle counts before the 256-cycle ones. The table gives the model bench at each RTL commit (model, committed parameter sets, 133 cases a corner, `python3 benches/model.py --params tests/cases/params_CORNER.json`). A cold start fails when it does not lock within 3000 cycles or takes more than 15 us, a relock when it does not relock within 1000 cycles or takes more than 3 us.

| RTL | corner | failed checks | cold starts failed (of 40) | relocks failed (of 80) | worst locked cold start (us) | worst relock (us) | `bandwidth_mhz` | `step_error_pct` |
|---|---|---|---|---|---|---|---|---|
| 1184ae2 | tt | 6 | 0 | 6 | 9.88 | 5.15 | 3.62 | 16.8 |
| 1184ae2 | slow | 3 | 1 | 2 | 15.20 | 1.78 | 2.66 | 21.6 |
| 1184ae2 | fast | 4 | 0 | 4 | 10.38 | 1.59 | 3.88 | 7.3 |
| 2cf5874, gear bound | tt | 16 | 15 | 1 | 12.79 | 3.02 | 3.62 | 11.3 |
| 2cf5874, gear bound | slow | 6 | 6 | 0 | 16.91 | 1.65 | 2.66 | 15.4 |
| 2cf5874, gear bound | fast | 46 | 23 | 23 | 12.86 | 5.10 | none | 22.2 |
| 1299274, raw capture | tt | 53 | 22 | 29 | 12.92 | 5.38 | 2.85 | 13.8 |
| 1299274, raw capture | slow | 30 | 14 | 16 | 16.46 | 4.45 | 2.47 | 11.7 |
| 1299274, raw capture | fast | 57 | 21 | 36 | 12.91 | 4.90 | 2.47 | 11.8 |
| 08a998d, short GAIN counts and DIV_N | tt | 53 | 22 | 29 | 14.63 | 5.38 | 2.85 | 13.8 |
| 08a998d, short GAIN counts and DIV_N | slow | 27 | 11 | 16 | 14.64 | 4.45 | 2.47 | 11.7 |
| 08a998d, short GAIN counts and DIV_N | fast | 57 | 21 | 36 | 14.62 | 4.90 | 2.47 | 11.8 |
| cf1e4d6, gear factors 2 and 8, no bound, SAT_WEIGHT 5 | tt | 1 | 0 | 0 | 13.99 | 2.41 | 2.85 | 30.8 |
| cf1e4d6, gear factors 2 and 8, no bound, SAT_WEIGHT 5 | slow | 1 | 1 | 0 | 13.90 | 2.09 | 2.47 | 21.3 |
| cf1e4d6, gear factors 2 and 8, no bound, SAT_WEIGHT 5 | fast | 9 | 8 | 0 | 14.69 | 2.91 | 2.47 | 42.0 |
| 659aee2, preset and Kp corrected for curvature | tt | 0 | 0 | 0 | 14.23 | 2.34 | 3.58 | 24.9 |
| 659aee2, preset and Kp corrected for curvature | slow | 0 | 0 | 0 | 14.04 | 1.81 | 2.73 | 15.8 |
| 659aee2, preset and Kp corrected for curvature | fast | 0 | 0 | 0 | 14.54 | 2.80 | 2.68 | 3.4 |

Commit ed68af1 (short GAIN counts alone) gave exactly the figures of 08a998d at every corner, since the DIV_N change does not act in these cases. The failed checks at tt and fast on cf1e4d6 include the step comparison (see the note on the step comparison and the settling tail). The bandwidth and the step comparison use one cycle of latency in the sampled loop up to 2cf5874 and two from 1299274 on. At fast on 2cf5874 the cold start at N = 9, phase 0, did not lock, so no bandwidth was printed. The worst relock counts only the cases that relocked.

The gear bound cures the relocks at N = 8 and 9 at tt and slow, but it costs the late TRACK entries (see the note on the gear bound and late TRACK entries). The raw capture then adds a cycle of latency and lowers alpha, and the relocks with start offsets of 0.7 to 1.4 ns take 3 to 5.4 us at every corner, or never relock. The short GAIN counts cure the N = 9 cold starts at slow (15.2 to 16.5 us before), but they add about 1.7 us to every other cold start, which now take up to 14.64 us. The new acquisition gear of cf1e4d6 (factors 2 and 8, no bound, SAT_WEIGHT 5) brings every relock within 3 us at every ratio and corner, and leaves 1 cold start at slow and 8 at fast, all late TRACK entries, without lock. Commit 659aee2, which lowers the preset by the DCO's curvature and scales Kp by the local gain at the lock code, passes every case at every corner and brings every ratio's bandwidth inside 2.5 to 4.0 MHz. On 1299274 to cf1e4d6 the bandwidth at two of the five ratios fell below 2.5 MHz at slow (2.47 MHz at N = 7 and N = 9) and at one at fast (2.47 MHz at N = 8) with alpha 0.1025 and two cycles of latency.

The 88 new cases cost 50 to 88 CPU-seconds a corner: the bench's cases took 177, 162 and 145 s at tt, slow and fast with 45 cases on 1184ae2, and 227, 250 and 219 s with 133. On 08a998d they take 223, 219 and 257 s, on cf1e4d6 213, 246 and 255 s, and on 659aee2 251, 279 and 251 s.
