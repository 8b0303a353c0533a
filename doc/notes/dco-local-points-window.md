# Points about the lock codes: the window and the fast warm-up

The block characterisation reads the DCO's frequency at the codes about each lock code from one transient per code, run at a fixed step of a 57.5th of the target period. At fast the points about the N = 6 lock code (band 15) did not rise with the code, so the bench stopped, and the model bench took a falling tracking carry from the same points and lost lock in two warm-up cases. Both came from the measurement. The running DCO steps by one tracking LSB at these codes, as the DAC's own DC bench gives.

## Failure

Schematic, `signoff sim signoff/igla.toml blocks --corner fast` on commit 0c3d955 (held band plates, steered DAC):

| fine code | 295 | 296 | 303 | 304 |
|---|---|---|---|---|
| frequency, edges 5 to 9 (MHz) | 599.0722 | 599.3297 | 600.5641 | 600.3885 |

The carries read +1.48 LSB (295 to 296) and -0.94 LSB (303 to 304), and the bench failed with "the frequency does not rise with the code". The `dac_carry` bench at fast (10 mismatch samples) gives every carry between 0.55 and 1.38 LSB. At N = 10 (band 8) the same window gave carries of 0.98 and 1.13 LSB.

## Cause

Every edge of a transient at the fixed step carries a timing error of its own. At fast the periods of one code, run to edge 45, scatter by 0.7 to 1.2 ps rms about their mean of 1663 to 1669 ps. The scatter shows no pattern of the divider and differs from code to code, so it is numerical. Over the four periods of edges 5 to 9 it gives 120 to 160 ppm rms a point, while one tracking LSB is 290 ppm at this code. A step between two points therefore scatters by about one LSB.

Scratch runs of the bench's own deck at fast (schematic, `local_run` with the points run to edge 45, the bench's `.spiceinit`), in tracking LSB of the span from 296 to 303:

| window | step 295 to 296 | step 303 to 304 |
|---|---|---|
| edges 5 to 9, two end edges (the old reading) | 1.46 | -1.00 |
| eight other windows of 4 periods, edges 9 to 41 | -0.25 to 2.54 | 0.10 to 2.06 |
| line through edges 5 to 21 | 0.93 | 1.02 |
| line through edges 17 to 45 | 1.00 | 0.98 |
| edges 5 to 9 at half the step | 0.95 | 0.94 |

So the running DCO steps correctly, and the short window could not resolve the step. At half the step the scatter falls to 0.003 to 0.034 ps, but every frequency rises by about 830 ppm, so the points would no longer match the band table, which is read at about the old step.

## Fix

Every point about a lock code, every held-code point at another temperature and the ratio that scales them to the steady period are now read as the slope of a least-squares line through rising edges 5 to 21 (16 periods). The step, the band table and the transient runs are unchanged. An error on an end edge moves the line's period by 8/408 of it, against 1/16 for the two end edges alone, and an error on the centre edge does not move it.

Schematic, `signoff sim signoff/igla.toml blocks --corner fast` on commit ac152b4:

| figure | before (0c3d955) | after (ac152b4) |
|---|---|---|
| N = 6 carries 295 to 296, 303 to 304 (LSB) | 1.48, -0.94 | 0.91, 1.03 |
| N = 6 mid-scale carry (LSB) | 0.97 | 1.11 |
| N = 10 carries 911 to 912, 919 to 920 (LSB) | 0.98, 1.13 | 1.00, 1.00 |
| N = 10 mid-scale carry (LSB) | 1.03 | 0.99 |
| `carry_tracking_lsb` | -0.94, 1.48 | 0.91, 1.03 |
| `carry_other_lsb` | 0.97, 1.03 | 0.99, 1.11 |
| `temp_coeff_ppm_per_c` | -250.96 | -251.10 |
| bench exit | failed | passed |

The points moved by up to 131 ppm at N = 10 and up to 513 ppm at N = 6, the most at fine 304, whose old reading was the one most in error.

## Cost

The points about the lock codes run to edge 21 instead of edge 9. Time points written at fast, from the wrdata files of the two runs above:

| run | before | after |
|---|---|---|
| `local_n6` | 7,226 | 14,701 |
| `local_n10`, with the bias start | 10,457 | 20,321 |
| whole bench | 188,866 | 206,205 |

The bench writes 9.2 % more time points. The two local runs took 104.8 CPU-seconds after the change, and the whole bench 594 CPU-seconds before and 624 after (one run each, on a machine shared with other work, where CPU times move by up to 15 % between identical runs). The loop bench's lean form runs the points about the N = 10 lock code alone, so it gains about 9,900 time points.

## Warm-up at fast

The model bench at fast (`signoff sim signoff/igla.toml model --corner fast`, schematic, commit 0c3d955) failed `warmup_cold_low` and `warmup_hot_low` with "lock lost in the warm-up". The model steps each carry at 16a + 8 by `carry_tracking_low` when a is even, so it took -0.94 LSB at codes 264, 296, 328, 360 and 392 of the warm-up's span (258 to 565 in band 8). There the DCO runs 1.94 LSB fast of a straight line on the way down, and the loop must cross two codes before the frequency falls.

The case `warmup_hot_low` (N = 10, reference 86.15 MHz, 105 C to -40 C and back) was run with the bench's parameter file and a probe of the phase error, the TDC code and the fine code on every reference cycle:

| parameter file | phase error over the ramps (ps) | rms (ps) | saturated TDC codes | longest run | result |
|---|---|---|---|---|---|
| as measured | -77.2 to +84.1 | 33.6 | 22 | 4 | lock lost at fine 290, -6.9 C |
| as measured, glitches set to 0 | -76.8 to +83.8 | 33.6 | 23 | 3 | passed |
| tracking carries 1.0, 1.0, glitches kept | -45.3 to +42.1 | 32.4 | 0 | 0 | passed |
| tracking carries 1.0, 1.0, glitches set to 0 | -42.0 to +41.7 | 32.4 | 0 | 0 | passed |

With the measured file, the TDC saturated for three cycles in a row at each of those carries (fine 390, 358, 326, 294 and 262 on the way down, 297 and 361 on the way up). The glitches of 0.5 to 5 ps moved the extremes of the phase error by less than 0.5 ps, and one of those runs became four cycles long. The case `warmup_cold_low` with tracking carries of 1.0 and the glitches kept passed with -41.5 to +40.4 ps.

The model applies the glitches as measured (sign, size, the four periods that share them, the interpolation between carries and the choice by highest line are covered by the tests of the DCO model), and no fault of its own was found. The loss of margin came from the false tracking carry, which the fix removes.

## Model bench after the fix

Schematic, `signoff sim signoff/igla.toml model --corner fast`, on commit 0c3d955 (before) and ac152b4 (after). The transient runs are the same in both, so the glitches are the same to the last digit.

| figure | before | after |
|---|---|---|
| failed checks | 2 | 1 |
| `warmup_hot_low`, phase error over the ramps (ps) | lock lost | -43.2 to +41.6, no saturated code |
| `warmup_cold_low`, phase error over the ramps (ps) | lock lost | -41.8 to +40.6, no saturated code |
| jitter estimate, N = 6 and N = 10 (ps) | 11.61, 8.97 | 9.72, 8.75 |
| cold start (us) | 13.10 | 13.37 |
| relock (us) | 2.97 | 2.95 |
| bandwidth (MHz) | 2.68 | 2.68 |
| 2 tau step against the sampled loop (%) | 9.1 | 27.3 |
| CPU time, user and system (s) | 928 | 981 |
| wall time, two processes (min) | 8.2 | 8.9 |

The warm-up phase errors come from the probe runs of the cases on the bench's parameter file. The 2 tau step now fails its 25 % limit. After the step the model's phase error falls more slowly than the sampled loop's from cycle 6 on, and stays between 0.53 and 0.65 TDC steps from cycle 11 to 16, while the sampled loop reaches zero at cycle 15. The largest difference, 0.55 steps, is at cycle 14. The step case was run again on the parameter file of each run with the carries and glitches changed:

| parameter file | tracking carries | other carries | glitches | 2 tau step (%) |
|---|---|---|---|---|
| after | 0.91, 1.03 | 0.99, 1.11 | measured | 27.3 |
| after | 1.0, 1.0 | 1.0, 1.0 | measured | 27.5 |
| after | 0.91, 1.03 | 0.99, 1.11 | 0 | 22.5 |
| after | -0.94, 1.48 (the old false ones) | 0.97, 1.03 | measured | 4.4 |
| before | 1.0, 1.0 | 1.0, 1.0 | measured | 19.2 |

So the step case passed at fast only with the false carry at fine 904 next to the lock code (902). A probe of the phase error on every reference cycle shows why. With carries of 1.0 the loop idled at fine 901 inside the TDC's dead zone and met the step at +5.7 ps, drifting by about 0.6 ps a cycle. After the step it came back only to the other edge of the dead zone, at -5.3 to -7.2 ps, and stopped there, so the phase error against the sample before the step stayed near 0.55 TDC steps (11 ps). With the old false carries the loop met the step at -6.1 ps and came back to the same edge, which left almost no error against that sample. The figure therefore depends on where in the dead zone the loop idles at the instant of the step, and the measured glitches move that place by a few ps. This is a miss of the model bench at fast, which no change to the DCO's figures made here can remove.
