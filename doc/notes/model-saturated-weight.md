# Model: saturated integral weight

A saturated TDC code moves the integrator of `igla_pi_filter` by `SAT_WEIGHT` TDC steps. We swept it from 0 to 8 over the 16 relock cases (drift of +1 % and -1 %, start offsets 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 ns) with `make model-sweep`, which passes the weight to Icarus as a define and never edits the RTL. A case passes when it has no failed check and relocks within 3 us.

Model, hand-made typical parameter set (`tests/cases/params_tt_hand.json`), run `python3 benches/sat_sweep.py tests/cases/params_tt_hand.json`:

| SAT_WEIGHT | relock cases passed | worst relock (us) |
|---|---|---|
| 0 | 0 of 16 | none |
| 1 | 16 of 16 | 1.62 |
| 2 | 16 of 16 | 1.48 |
| 3 | 16 of 16 | 1.36 |
| 4 | 16 of 16 | 1.37 |
| 5 | 16 of 16 | 1.33 |
| 6 | 16 of 16 | 1.42 |
| 7 | 16 of 16 | 1.38 |
| 8 | 16 of 16 | 1.27 |

With no integral action on saturated codes no relock recovers the 1 % drift, as the plan predicted. Every weight from 1 to 8 passes, and 8 leaves the most margin (1.73 us). The choice must be made again on the measured parameter sets of all three corners, since the fast corner's small TDC step gives the largest phase moves per cycle.
