# Start drift and code-change cost of the DCO on the fine lines

The block characterisation now measures the DCO's frequency over each of the 20 reference cycles after a start and the phase that each kind of code change costs beyond an instant step (see the note on the block characterisation for the runs and the method). With the fine lines of the six binary bits and 31 segments driving the present DAC and band bank, neither meets its target: the start drift from the third cycle on must stay within 100 ppm, and every code change must cost less than 2 ps.

## Results

Schematic, `signoff sim signoff/igla.toml blocks --corner CORNER` on commit cfd7a5e (the DAC and band bank of the fine-line port change). A cost is the phase gained over an instant step, so a negative cost is phase lost. Carries are given up and down, with the segment lines 100 ps late and then with the binary lines 100 ps late, in the lock band.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, held code of the transient run | 3, 1091 | 0, 1315 | 8, 899 |
| start drift in cycles 0, 1 and 2 (ppm) | -21, -126, +180 | +323, -289, +340 | +68, -56, +67 |
| start drift in cycles 5 and 19 (ppm) | +848, +1959 | +1759, +4108 | +283, +619 |
| `start_drift_max_ppm` | 1959 | 4108 | 619 |
| tracking step, up and down (ps) | -1.18, -3.40 | -0.78, -2.78 | -1.20, -3.01 |
| acquisition step (`fine3`), up and down (ps) | -3.62, +2.07 | -2.47, +1.63 | -3.34, +2.20 |
| carry 127 to 128, segments late (ps) | -14.88, -20.40 | -8.19, -16.81 | -13.48, -22.15 |
| carry 127 to 128, binary late (ps) | -13.58, -23.84 | -8.32, -20.39 | -11.97, -26.20 |
| carry 191 to 192, segments late (ps) | -13.88, -19.25 | -10.51, -16.16 | -17.47, -19.38 |
| carry 191 to 192, binary late (ps) | -13.36, -23.49 | -8.51, -20.23 | -13.43, -20.90 |
| carry 1023 to 1024, segments late (ps) | -11.10, -14.68 | -8.80, -12.92 | -10.11, -11.60 |
| carry 1023 to 1024, binary late (ps) | -9.73, -17.00 | -7.43, -14.91 | -8.08, -13.57 |
| carry nearest the lock code, segments late (ps) | 1088: -9.84, -14.23 | 1344: -7.46, -10.92 | 896: -10.33, -12.22 |
| carry 1663 to 1664, segments late (ps) | -7.95, -11.52 | -6.65, -10.51 | -8.80, -9.00 |
| carry 1663 to 1664, binary late (ps) | -7.21, -12.44 | -6.26, -11.17 | -6.90, -10.64 |
| carry 1855 to 1856, segments late (ps) | -7.38, -10.83 | -6.45, -9.47 | -7.83, -7.56 |
| carry 1855 to 1856, binary late (ps) | -6.92, -11.30 | -5.27, -10.31 | -5.57, -10.71 |
| frequency at carries 128, 1024 and 1856 (MHz) | 836, 987, 1088 | 857, 971, 1048 | 831, 1019, 1145 |
| `code_change_cost_ps` | 23.84 | 20.39 | 26.20 |

The committed parameter sets in `tests/cases` carry the DCO transient of these runs, taken in by `benches/make_params.py CORNER --transient-from RUN`, since the model's reader refuses a set without the code-change costs. The rest of each set is that of its own run, at the same lock band and held code.

Every change loses phase except the acquisition step down, whose gain is the linear response's lag on a falling step. A carry down, which turns a segment off and six binary units on, costs more than the carry up, and more again when the binary lines switch first. The carries cost least near the top of the span, about half of what they cost near the bottom. Moving the first edge read after a change from 5 to 11 periods moved a cost by at most 0.9 ps at tt, 1.7 ps at slow and 0.6 ps at fast, the most for the first carry of the run, which follows the steepest part of the start drift.

## Cause

Both failures are those that the design review's fourth round traces in the DCO. The bottom plate of an off band capacitor has no DC path and creeps after the start, so the ring keeps speeding up over the 20 cycles, most at slow where band 0 leaves the most units off. Each unit that a change turns on dumps the charge of its dump node into the mirror gate, so every change loses phase, and the carries, which turn on a whole segment or six binary units, lose the most.

## Fix

The fix lies in the band bank (every off bottom plate held at a DC level) and in the DAC (each unit steered between the ring and a dump node held at the mirror gate, switch and dump driven as a complementary pair). The measurements need no change for those circuits, and the parameter sets must be made again from them.

## Model

The model keeps the start drift of each cycle and the linear response of the acquisition step, and now adds each change's glitch, the measured cost less the part that the linear response already gives. A change counts as a carry when the segment lines move, as a tracking step when only fine[2:0] move, and as an acquisition step otherwise. It takes the glitch measured for its kind and direction in the nominal order (segments late), interpolated in code between the measured carries and held beyond them. The glitch is shared by the first four periods after the change. Both the drift and the glitches come from the measured values at every corner, so the model follows a quiet DCO with the small values that it shows, not with zero.

The carry nearest the lock code is measured so that the model holds the glitch where the loop works. The lean characterisation of the loop bench measures only that carry, in the nominal order.

## Cost

The `carries` run adds 103 to 134 CPU-seconds a corner and the tracking step about 7 s to the `transient` run. The whole bench took 302, 291 and 407 CPU-seconds at tt, slow and fast (2.6 minutes of wall time at tt with two runs at a time), against 179 s at tt before (same command on commit 35b5b61).
