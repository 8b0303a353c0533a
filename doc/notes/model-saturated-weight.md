# Model: saturated integral weight

A saturated TDC code moves the integrator of `igla_pi_filter` by `SAT_WEIGHT` TDC steps. We swept it from 0 to 8 over the 16 relock cases of each parameter set (drift of +1 % and -1 %, start offsets 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3 and 1.4 ns) with `benches/sat_sweep.py`. The weight reaches Icarus as a define that the testbench turns into a `defparam`, so the RTL is never edited. A case passes when it has no failed check and relocks within 3 us.

Model, on the committed parameter sets of the three corners (measured on the schematic blocks), run `python3 benches/sat_sweep.py tests/cases/params_tt.json tests/cases/params_slow.json tests/cases/params_fast.json`:

| SAT_WEIGHT | relock cases passed | worst relock, tt (us) | worst relock, slow (us) | worst relock, fast (us) |
|---|---|---|---|---|
| 0 | 32 of 48 | 2.96 | 1.90 | none (16 missed) |
| 1 | 48 of 48 | 1.60 | 1.43 | 1.89 |
| 2 | 48 of 48 | 1.48 | 1.34 | 1.67 |
| 3 | 48 of 48 | 1.40 | 1.27 | 1.59 |
| 4 | 48 of 48 | 1.37 | 1.25 | 1.46 |
| 5 | 48 of 48 | 1.35 | 1.17 | 1.38 |
| 6 | 48 of 48 | 1.24 | 1.18 | 1.32 |
| 7 | 48 of 48 | 1.20 | 1.17 | 1.20 |
| 8 | 48 of 48 | 1.06 | 1.10 | 1.22 |

With no integral action on saturated codes no relock at fast recovers the 1 % drift in time, and tt passes with 0.04 us to spare, as the plan predicted. Every weight from 1 to 8 passes all 48 cases. We choose 7, whose worst relock over the three corners (1.20 us) leaves the most margin (1.80 us). Weight 8 is close behind (1.22 us at fast). The RTL default is 4 (worst 1.46 us).

The same sweep on the hand-made typical set gave the same picture, with 8 best there (1.26 us) and 7 at 1.39 us.
