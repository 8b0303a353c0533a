# Start drift and code-change cost of the DCO on the fine lines

The block characterisation measures the DCO's frequency over each of the 20 reference cycles after a start and the phase that each kind of code change costs beyond an instant step (see the note on the block characterisation for the runs and the method). The start drift from the third cycle on must stay within 100 ppm, and every code change must cost less than 2 ps. With the fine lines of six binary bits and 31 segments driving the DAC and band bank of the port change, neither was met. The held off plates of the band bank meet the drift, and the steered DAC brings the tracking and acquisition steps within 1 ps at tt and slow, but the carries still cost up to 6.5 ps.

## Results

Schematic, `signoff sim signoff/igla.toml blocks --corner CORNER` on commit d642884 (the DAC and band bank of the fine-line port change). A cost is the phase gained over an instant step, so a negative cost is phase lost. Each pair is the change up and then back down. The carries run in the lock band, and each change meets the DCO at the phase of its cycle that the loop gives it.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, held code of the transient run | 3, 1091 | 0, 1315 | 8, 899 |
| start drift in cycles 0, 1 and 2 (ppm) | -52, -157, +189 | +451, -259, +362 | +29, -80, +42 |
| start drift in cycles 5 and 19 (ppm) | +876, +1950 | +1769, +4112 | +264, +639 |
| `start_drift_max_ppm` | 1950 | 4112 | 639 |
| acquisition step (`fine3`) (ps) | -2.61, +1.93 | -2.00, +1.81 | -3.27, +2.11 |
| tracking step, `fine2` the highest line (ps) | -1.21, -3.25 | -0.71, -2.92 | -1.44, -3.14 |
| tracking step, `fine1` the highest line (ps) | -1.61, -1.40 | -1.27, -1.09 | -1.66, -1.40 |
| tracking step, `fine0` (ps) | -2.33, +0.63 | -1.98, +0.78 | -2.37, +0.61 |
| carry 127 to 128, segments late (ps) | -14.98, -20.88 | -9.43, -17.04 | -14.28, -18.05 |
| carry 127 to 128, binary late (ps) | -10.91, -25.02 | -6.48, -19.91 | -12.00, -20.70 |
| carry 191 to 192, segments late (ps) | -15.13, -21.60 | -11.76, -17.53 | -15.18, -18.09 |
| carry 1023 to 1024, segments late (ps) | -11.26, -13.64 | -8.97, -12.27 | -10.12, -13.31 |
| carry 1023 to 1024, binary late (ps) | -8.23, -16.71 | -7.00, -14.19 | -8.97, -14.22 |
| carry nearest the lock code, segments late (ps) | 1088: -11.37, -13.50 | 1344: -8.17, -10.75 | 896: -10.79, -13.59 |
| carry 1663 to 1664, segments late (ps) | -8.24, -11.44 | -7.28, -10.07 | -8.19, -8.94 |
| carry 1855 to 1856, segments late (ps) | -7.49, -10.92 | -6.68, -9.63 | -7.77, -8.01 |
| carry 1855 to 1856, binary late (ps) | -7.00, -11.50 | -5.47, -10.60 | -5.62, -10.09 |
| frequency at carries 128, 1024 and 1856 (MHz) | 836, 987, 1088 | 857, 971, 1047 | 832, 1019, 1145 |
| `code_change_cost_ps` | 25.02 | 19.91 | 20.70 |

Nearly every change loses phase. The acquisition step down and the tracking step that turns `fine0` off gain a little, the first because the linear response lags a falling step. A change costs more when it turns lines on: the tracking step that turns `fine1` and `fine0` on (1092 to 1091 at tt) loses 3.25 ps, the one that turns `fine0` off gains 0.63 ps. A carry down, which turns a segment off and six binary lines on, costs more than the carry up, and more again when the binary lines switch first. The carries cost least near the top of the span, about half of what they cost near the bottom.

The committed parameter sets in `tests/cases` carry the DCO transient of these runs, taken in by `benches/make_params.py CORNER --transient-from RUN`, since the model's reader refuses a set without the code-change costs. The rest of each set is that of its own run, at the same lock band and held code.

## With the held off plates

With the band bank that holds its off plates (merged as commit d980fd1), the same command gave a start drift within 100 ppm from the third cycle at every corner. The code-change costs stayed, since they come from the DAC.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, held code of the transient run | 3, 1059 | 0, 1283 | 8, 899 |
| start drift in cycles 0, 1 and 2 (ppm) | +223, +0, -7 | +164, +1, +6 | +53, -32, -29 |
| start drift in cycles 5 and 19 (ppm) | -2, -9 | +5, +1 | -26, -21 |
| `start_drift_max_ppm` | 18 | 46 | 42 |
| tracking step, `fine2` the highest line (ps) | -1.17, -3.27 | -0.74, -2.87 | -1.46, -3.11 |
| carry 1023 to 1024, segments late (ps) | -11.34, -13.80 | -9.09, -12.41 | -9.70, -12.99 |
| carry 127 to 128, binary late (ps) | -12.75, -25.10 | -9.74, -20.78 | -12.45, -20.88 |
| `code_change_cost_ps` | 25.10 | 20.78 | 20.88 |
| CPU time of the bench (s) | 430 | 341 | 574 |

Every cost lies within 0.9 ps of the table above except the carry 127 to 128 up, the first change of both carries runs, which moved by up to 1.8 ps at tt and 3.3 ps at slow. That change followed the steepest part of the drift before, so its earlier figures carry part of the drift. With the drift gone, moving the first edge read from 5 to 11 periods moved a cost by at most 0.42 ps at any corner.

## With the steered DAC

With the steered and segmented DAC as well (main at commit 0c3d955), the tracking and acquisition steps are within 1 ps at tt and slow, and the drift stays within 40 ppm. The carries still cost up to 5 to 6.5 ps, most at the mid-scale carry and above it, where the carries down cost more with the binary lines late.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, held code of the transient run | 3, 1059 | 0, 1283 | 8, 915 |
| start drift in cycles 0, 1 and 2 (ppm) | +109, -4, -5 | -2, +1, -6 | +15, -21, -16 |
| `start_drift_max_ppm` | 12 | 40 | 36 |
| acquisition step (`fine3`) (ps) | -0.49, +0.78 | -0.69, +0.99 | -0.80, +0.74 |
| tracking step, `fine2` the highest line (ps) | -0.26, -0.49 | +0.20, +0.24 | +0.42, +0.74 |
| tracking step, `fine1` the highest line (ps) | +0.05, -0.34 | -0.29, +0.23 | -1.34, -1.96 |
| tracking step, `fine0` (ps) | +0.57, -0.44 | -0.15, +0.13 | +2.58, +0.96 |
| carry 127 to 128, segments late (ps) | -1.79, +2.11 | -1.13, +1.33 | -1.61, +2.10 |
| carry 127 to 128, binary late (ps) | +1.49, -1.37 | +0.98, -1.07 | +1.75, -1.28 |
| carry 191 to 192, segments late (ps) | -2.32, +1.40 | -1.64, +0.83 | -1.88, +1.87 |
| carry 1023 to 1024, segments late (ps) | -5.18, -2.68 | -5.31, -3.42 | -2.54, -0.56 |
| carry 1023 to 1024, binary late (ps) | -3.23, -4.72 | -3.93, -5.15 | -2.86, -3.49 |
| carry nearest the lock code, segments late (ps) | 1088: -3.00, -0.19 | 1280: -4.55, -2.87 | 896: -4.95, -0.93 |
| carry 1663 to 1664, segments late (ps) | -4.15, -2.19 | -4.80, -3.23 | -3.08, -0.57 |
| carry 1855 to 1856, segments late (ps) | -2.47, -2.17 | -4.43, -2.22 | -1.95, +0.70 |
| carry 1855 to 1856, binary late (ps) | -4.58, -5.22 | -5.88, -6.48 | -2.47, -3.38 |
| `code_change_cost_ps` | 5.22 | 6.48 | 4.95 |
| CPU time of the bench (s) | 406 | 341 | 554 |

At fast the bench itself fails: the points about the N = 6 lock code in band 15 fall from 600.564 MHz at fine 303 to 600.389 MHz at 304, so the DCO is not monotonic there (`carry_tracking_lsb` -0.94) and the lock figures cannot be read. The parameter set is written before that, and the figures above for fast come from it. The tracking steps at fast have not settled 8 periods after the change: moving the first edge read from 5 to 11 periods moved their costs by up to 2.9 ps (`fine0` up from +0.85 to +3.73 ps), where every other cost at every corner moved by at most 1.1 ps.

The loop bench at tt on the same commit locked, with `model_error_pct` 12.9 (12.6 with the glitches set to zero in a repeat of the comparison run), since the glitches are now small.

## Cause

Both failures are those that the design review's fourth round traces in the DCO. The bottom plate of an off band capacitor had no DC path and crept after the start, so the ring kept speeding up over the 20 cycles, most at slow where band 0 leaves the most units off. Each unit that a change turns on dumps the charge of its dump node into the mirror gate, so the changes that turn lines on lose phase, and the carries, which turn on a whole segment or six binary lines, lose the most.

## Fix

The fix lies in the band bank, whose off plates are now held while the ring is stopped (see the note on the off plates of the band bank), and in the DAC, whose units are to be steered between the ring and a dump node held at the mirror gate. The measurements need no change for either circuit, and the parameter sets must be made again from them.

## Model

The model keeps the start drift of each cycle and the linear response of the acquisition step, and adds each change's glitch, the measured cost less the part that the linear response already gives. A change counts as a carry when the segment lines move, as a tracking step when only fine[2:0] move, and as an acquisition step otherwise. A carry takes the glitch of the measured carries in its direction, interpolated in code and held beyond them. Any other change takes the glitch of the measured change of its kind and direction whose highest changed line is nearest its own. The glitch is shared by the first four periods after the change. Both the drift and the glitches are the measured values at every corner, so the model follows a quiet DCO with the small values that it shows.

The carry nearest the lock code is measured so that the model holds the glitch where the loop works. The lean characterisation of the loop bench measures only that carry, in the nominal order.

## Against the loop check

The loop bench at tt (`signoff sim signoff/igla.toml loop --corner tt`, schematic, the same DAC and band bank) locked, and its check gave the same transistor response in each run, -54.0 ps on the 2 tau step, -67.8 ps at its peak and -27.1 ps at the end.

| model of the code changes | `model_error_pct` |
|---|---|
| one glitch for each kind of change, lines from PWL sources (commit 3f167cd) | 37.2 |
| tracking glitch by the highest line changed, lines from flops on `div_clk` (commit 0ce7459) | 25.7 |
| no glitch (the comparison run of the model repeated on the check of commit 3f167cd) | 19.9 |

The model's first form put the glitch of the change from 1092 to 1091 (fine1 and fine0 on) on every tracking step down, also on those that turn lines off only, and so lost phase that the check did not. The present form follows which line turns, and the check agrees with it in the signs. Against the frequency that the gain at the lock code (145 kHz per LSB) and the drift give, the check's DCO ran 265 ppm slow in the reference cycle after 1092 to 1091, and 389 and 501 ppm fast in the cycles after the two changes that turned `fine0` off.

The start drift is carried. In the cycles at the held code before the step, the check's DCO rose by 307 and 517 ppm against cycle 2, and the characterisation's drift gives 299 and 519 ppm. After the step, however, the check's feedback intervals were 1.5 to 3.6 ps shorter than those of the present model in every cycle but the last, so at codes 1088 to 1094 the transistor DCO ran some 150 to 360 ppm faster than the model. The glitches, which slow the model as they slow the transistor DCO, made that difference stand out. It went away with the held off plates (below), so it came with the drift, whose course after the code has moved a held-code run cannot give.

With the held off plates (commit d980fd1, same command) the loop bench at tt locked again, and the check went from -52.3 ps on the step through zero to +46.3 ps at the end. The model followed it within 6.8 % of the peak (`model_error_pct`), and within 10.7 % with its glitches set to zero (the comparison run repeated on the same check), so with the drift gone the measured glitches bring the model closer to the transistors.

## Cost

The `carries` and `carries_binary_late` runs add 113 and 61 CPU-seconds at tt (90 and 45 at slow, 135 and 70 at fast), and the tracking steps about 48 s to the `transient` run at tt. The whole bench took 391, 329 and 540 CPU-seconds at tt, slow and fast (3.4, 2.8 and 4.6 minutes of wall time with two runs at a time), against 179 s at tt before (same command on commit 35b5b61). The loop bench's lean characterisation runs only the carry nearest the lock code (21 s at tt), and the loop bench took 370 CPU-seconds at tt.
