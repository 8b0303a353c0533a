# Model: saturated integral weight

A saturated TDC code moves the integrator of `igla_pi_filter` by `SAT_WEIGHT` TDC steps. `benches/sat_sweep.py` sweeps it from 0 to 8 over the relock cases of the model bench on each parameter set. The weight reaches Icarus as a define that the testbench turns into a `defparam`, so the RTL is never edited. A case passes when it has no failed check and relocks within 3 us. A case without a relock figure (no relock in 1000 cycles, or no lock before the standby) is counted as missed.

## With the raw capture and the new acquisition gear

The RTL of commit cf1e4d6 turned the gear bound off by default and set the acquisition gear factors to 2 and 8 for the two cycles of latency, with `SAT_WEIGHT` 5. The same sweep on commit 7506e58, which holds that RTL (model, committed parameter sets, same command, 2,731 CPU-seconds, 23 minutes on two processes):

| SAT_WEIGHT | relock cases passed | worst relock, tt (us) | worst relock, slow (us) | worst relock, fast (us) |
|---|---|---|---|---|
| 0 | 0 of 240 | none (80 missed) | none (80 missed) | none (80 missed) |
| 1 | 116 of 240 | 3.57 (16 missed) | 3.01 | 5.38 (49 missed) |
| 2 | 189 of 240 | 2.57 (16 missed) | 2.33 | 3.12 (32 missed) |
| 3 | 213 of 240 | 2.49 (16 missed) | 2.06 | 3.36 |
| 4 | 221 of 240 | 2.21 | 2.08 | 3.21 (16 missed) |
| 5 | 240 of 240 | 2.41 | 2.09 | 2.91 |
| 6 | 235 of 240 | 2.49 | 2.25 | 3.21 |
| 7 | 234 of 240 | 2.62 | 2.48 | 3.46 |
| 8 | 230 of 240 | 2.93 | 2.76 | 3.66 |

Weight 5, the RTL value, is the only one that passes every case, with 0.09 us to spare at fast (`relock_n8`). The margin is thin, and the neighbours 4 and 6 each lose cases at fast, so the relock at fast stays sensitive to the weight.

## With the gear bound and the raw capture

Leaving the acquisition gear while the codes are saturated removes three quarters of the proportional term, so the weight was swept again once the gear was bounded at 32 cycles. The sweep ran over the 80 relock cases of each set (N = 6 to 10, drift of +1 % and -1 %, start offsets 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 ns) on commit 7c0874b, which holds the RTL of commit 08a998d: gear bound, raw TDC capture with alpha 0.1025, short GAIN counts and DIV_N writes. Model, on the committed parameter sets of the three corners (measured on the schematic blocks), run `python3 benches/sat_sweep.py tests/cases/params_tt.json tests/cases/params_slow.json tests/cases/params_fast.json` (2,911 CPU-seconds, 25 minutes on two processes):

| SAT_WEIGHT | relock cases passed | worst relock, tt (us) | worst relock, slow (us) | worst relock, fast (us) |
|---|---|---|---|---|
| 0 | 0 of 240 | none (80 missed) | none (80 missed) | none (80 missed) |
| 1 | 5 of 240 | none (80 missed) | 5.11 (53 missed) | none (80 missed) |
| 2 | 77 of 240 | none (80 missed) | 5.10 (3 missed) | 5.26 (69 missed) |
| 3 | 139 of 240 | 4.06 (32 missed) | 2.82 | 4.69 (64 missed) |
| 4 | 155 of 240 | 5.35 | 4.93 (4 missed) | 5.11 (50 missed) |
| 5 | 184 of 240 | 4.65 (8 missed) | 4.44 (3 missed) | 4.67 (15 missed) |
| 6 | 174 of 240 | 3.81 (9 missed) | 4.92 (2 missed) | 5.31 (18 missed) |
| 7 | 159 of 240 | 5.38 (6 missed) | 4.45 | 4.90 (17 missed) |
| 8 | 108 of 240 | 4.87 (37 missed) | 5.31 (2 missed) | 5.39 (52 missed) |

No weight passes every case, so the sweep chooses none. Weight 5 passes the most (184 of 240), and the RTL value 7 passes 159. Every weight fails at least 56 cases, so the weight cannot cure the slow relocks of this loop: they come from the gear bound and the added cycle of latency (see the notes on late TRACK entries with the gear bound and on the cases at every ratio). At weights 0 to 2 and 8, most misses at tt and fast come from the cold start ahead of the standby, which does not lock either. At slow the misses are relocks that never finish.

## Before the gear bound

The first sweep ran over the 16 relock cases at N = 10 of each set, on the RTL before the gear bound, with one cycle of loop latency. Every weight from 1 to 8 passed all 48 cases, with the worst relock over the three sets between 1.20 us (weight 7) and 1.89 us (weight 1). Without integral action on saturated codes (weight 0) no relock at fast recovered the 1 % drift in time. Weight 7 was chosen there for its margin.
