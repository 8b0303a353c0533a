# Logic: preset and Kp corrected for the DCO's curvature

## What was seen

GAIN counts 256 cycles at fine 256 and 1792, and the sequencer interpolates the fine preset linearly between them. The DCO's frequency is concave in the fine code, so the linear place lies above the true lock code by up to about 100 codes near mid-scale. In the committed parameter sets of the three corners (`tests/cases/params_*.json`) the excess at the lock codes of every ratio is positive and close to C u (1 - u), with u = q / 1536, q = place - 256 and C between about 320 and 400. With two cycles of loop latency, a TRACK entry that far off (up to 1.4 % in frequency) makes the loop swing between saturated codes, and three cold starts at fast did not lock (note on acquisition with two cycles of latency).

The same curvature makes Kp wrong away from mid-scale. Kp comes from the average gain (C_hi - C_lo) / 1536, while the loop sees the local gain at the lock code. From code(u) = 256 + 1536 u - C u (1 - u), the local gain over the average is 1536 / (1536 - C (1 - 2u)), which is 0.88 to 1.16 over u = 0.2 to 0.8 with C = 360.

A trial in the model bench with the preset correction below and the linear Kp gave no failed check in the 45 cases at tt and at fast, with cold starts of 12.35 us at worst at fast (committed parameter sets, `python3 benches/model.py --params tests/cases/params_fast.json`).

## Fix

We take C = 360 for every corner, which makes both corrections exact in small integers:

| result | formula | range |
|---|---|---|
| preset | place - floor(q (1536 - q) 5 / 2^15) | bend of 0 at both ends, 90 at q = 768 |
| Kp | min(1023, round(Kp (12544 + 5 q) / 2^14)) | factor 0.766 at q = 0 to 1.234 at q = 1536 |

The Kp factor is 1 - (360 / 1536) (1 - 2u), the average gain over the local one. The bend never exceeds q or 1536 - q, so the preset stays inside 256 to 1792 with no clamp. Under `fine_override` the preset is FINE_OVR and Kp is scaled at q = FINE_OVR - 256, clamped to 0 to 1536. The band choice and its margins of 410 and 1638 still use the linear place.

Both products run on the sequencer's one `igla_multiply`, now 12 by 15 bits and 15 cycles a product. The divider's 12-bit quotient is scaled before the limit, so a Kp of up to about 1330 before scaling can still land under 1023. KP grew from 33 to 72 cycles, and a cold start reaches START 1006 cycles after BIAS begins (1178 with a band move), 39 cycles later than before. The logic grew by 405 cells to 4,137 (Yosys on the typical Liberty).

The wider multiplier first lengthened the pre-TRACK paths. In a quick OpenSTA run on the unsized Yosys netlist at ss_100C_1v60 (ideal clock of 4 ns, no wire load), its step reached a slack of -6.2 ns, with `cal_override` (fanout 80) through the ring count multiplexer and a 13-bit carry chain. The multiplier now takes both operands into registers at its start and adds in two carry-select halves, as the divider does, and the bend operand 7680 - 5q is formed in a step of its own. The same run then gives:

| endpoint | slack before the corrections (ns) | slack after (ns) |
|---|---|---|
| multiplier product | -4.1 | -3.1 |
| Kp | -3.7 | -4.0 |
| `weight` (5q and its sums) | none | -3.9 |
| preset | -4.3 | -3.8 |
| divider remainder (unchanged logic) | -5.3 | -5.7 |
| `span_empty` (unchanged logic) | -7.1 | -5.2 |

The unchanged paths move by up to 2 ns between the two netlists, so only the larger changes mean anything. Every one of these paths starts at a control flop with a large fanout, which the flow has to buffer, as the note on the control logic says.

## Results

Model bench, 45 cases a corner, committed schematic parameter sets, run one corner at a time with `SIGNOFF_DIR=/tmp/runs/logic2/m_CORNER python3 benches/model.py --params tests/cases/params_CORNER.json`. The corrected RTL is commit 97c6e8e, and the figures before are the same runs on commit 421e19e.

| corner | failed checks before | failed checks after | worst cold start before (us) | after (us) | worst relock before (us) | after (us) |
|---|---|---|---|---|---|---|
| tt | 1 (step response, 29.5 %) | 0 | 13.99 | 14.23 | 2.28 | 2.12 |
| slow | 0 | 0 | 13.07 | 12.12 | 2.04 | 1.81 |
| fast | 4 (cold starts at N = 10 from entry phases 2, 3 and 5, step response) | 0 | no lock in 3 cases | 13.10 | 2.43 | 2.46 |

The step check against the sampled loop (25 % allowed) reads 24.0, 14.9 and 10.0 % at tt, slow and fast, against 29.5, 24.3 and 41.0 % before, so tt passes with little margin. The cold starts moved down as a whole (median 11.7 us at tt against 12.9 us before). The worst one at tt, 14.23 us at N = 6 from entry phase 4, lies 1.8 us above the next and leaves 0.77 us to the 15 us limit.

The preset against the fine code in lock (cold starts from entry phase 0, preset worked out from the counts read back) and the loop gain alpha from the Kp read back and the local gain:

| corner | N | lock code | linear place | corrected preset | alpha before | alpha after |
|---|---|---|---|---|---|---|
| tt | 6 | 1121 | 1225 | 1142 | 0.1000 | 0.1057 |
| tt | 10 | 1084 | 1199 | 1114 | 0.1017 | 0.1069 |
| slow | 6 | 783 | 865 | 779 | 0.1152 | 0.1096 |
| slow | 10 | 1284 | 1353 | 1280 | 0.0939 | 0.1034 |
| fast | 6 | 296 | 290 | 283 | 0.1246 | 0.0961 |
| fast | 10 | 883 | 982 | 893 | 0.1059 | 0.1043 |

The entry error fell from up to 115 codes to 30 at most, and alpha now lies within 0.096 to 0.110 of the 0.1025 designed for (0.094 to 0.125 before). The model bench's bandwidth figures moved from 2.32 to 3.11 MHz to 2.38 to 2.71 MHz:

| corner | N = 6 before | N = 6 after | N = 10 before | N = 10 after |
|---|---|---|---|---|
| tt | 2.47 | 2.61 | 2.51 | 2.64 |
| slow | 2.86 | 2.71 | 2.32 | 2.55 |
| fast | 3.11 | 2.38 | 2.62 | 2.58 |

The logic bench (`SIGNOFF_DIR=/tmp/runs/logic2/lb python3 benches/logic.py`) gives 28 cases, 4 failures and no unknown output after reset, the same as before. The failures are the `relock_warmed` case at tt and fast, which loses lock during its 3 % drift, as in the note on acquisition with two cycles of latency.

## Open points

- The bandwidth at fast and N = 6 (2.38 MHz) lies below the 2.5 MHz of the bandwidth row. The model bench works out the figure from alpha with a sampled loop of one cycle of latency. With the two cycles of the RTL, the same alphas give 2.72 to 3.19 MHz over the six rows above.
- At fast, N = 6 locks at fine 296 of band 15, the slowest band, where u is 0.03 and the linear place was already 6 codes low. The quadratic of C = 360 over-corrects both results there (preset 13 codes low, alpha 0.096), so one C for every band and corner is the limit of this fix.
- Cases that start under `cal_override` write counts chosen so that the linear place hits a wanted code. The RTL now lowers that preset by the bend, up to 90 codes, so the entry-off case enters below the lock code rather than 0.5 % fast, and the warm-up and carry cases start away from their wanted codes.
