# Model: saturated integral weight

A saturated TDC code moves the integrator of `igla_pi_filter` by `SAT_WEIGHT` TDC steps. We swept it from 0 to 8 over the 16 relock cases of each parameter set (drift of +1 % and -1 %, start offsets 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 ns) with `benches/sat_sweep.py` (`make model-sweep` runs it on every committed set). The weight reaches Icarus as a define that the testbench turns into a `defparam`, so the RTL is never edited. A case passes when it has no failed check and relocks within 3 us.

Model, run `python3 benches/sat_sweep.py tests/cases/params_tt_hand.json TT_MEASURED`, where the hand-made set is the typical one in `tests/cases/` and the measured set is the `model_params.json` that `signoff sim signoff/igla.toml model --corner tt` wrote from the schematic blocks:

| SAT_WEIGHT | relock cases passed | worst relock, hand-made tt (us) | worst relock, measured tt (us) |
|---|---|---|---|
| 0 | 14 of 32 | none | none |
| 1 | 32 of 32 | 1.57 | 1.57 |
| 2 | 32 of 32 | 1.45 | 1.40 |
| 3 | 32 of 32 | 1.38 | 1.33 |
| 4 | 32 of 32 | 1.33 | 1.34 |
| 5 | 32 of 32 | 1.31 | 1.34 |
| 6 | 32 of 32 | 1.37 | 1.26 |
| 7 | 32 of 32 | 1.39 | 1.06 |
| 8 | 32 of 32 | 1.26 | 1.07 |

With no integral action on saturated codes, 18 of the 32 relocks miss 3 us, as the plan predicted for the 1 % drift. Every weight from 1 to 8 passes all of them. We choose 8, whose worst relock over both sets (1.26 us) leaves the most margin (1.74 us). The slow and fast sets were not available for this sweep, and the choice must be checked on them, since the fast corner's small TDC step gives the largest phase moves per cycle.
