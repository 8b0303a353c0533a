# Loop bench: the model's settling run no longer locks on the present RTL

After the RTL with the bounded acquisition gear and the two-stage TDC capture was merged, the loop bench at tt (schematic, run `signoff sim signoff/igla.toml loop --corner tt`) printed `lock = 0`. The transistor check passed and the comparison gave `model_error_pct` 4.2, but the settling run of the model had not locked before the step at cycle 200 and was not locked at the end.

## Runs

The settling run alone was repeated on the block parameters of that run with the RTL of each step of the logic's history, and with the loop bench of this tree:

| RTL | Kp | lock after the DCO start (cycles) | phase error after the start (ps, every 5th cycle) |
|---|---|---|---|
| before the bounded gear | 144 | 75 | |
| acquisition gear ends after 32 samples at most | 144 | 238, after the step | |
| TDC bits through two capture stages, alpha 0.1025 | 118 | none in 265 | 594, -294, -1034, -1417, -1589, ... +1558 at cycle 115, -60 by cycle 200 |
| GAIN band choice on 64-cycle counts, DIV_N write restarts | 118 | none in 265 | the same |
| acquisition gear factors 2 and 8, saturated weight 5, no gear bound (commit 1ef22dc) | 118 | 264, after the step | |

The natural start phase of this run (about 600 ps) lies far outside the TDC's range of about ±100 ps, so the loop starts with saturated codes, and every RTL with two cycles of latency has been slow to leave them. The cause was not traced further in the loop bench.

On the RTL with the bounded gear the settling run locked 246 cycles after the start at slow and 241 at fast, also after the step. On the RTL of commit 1ef22dc it locks after 140 cycles at slow (settling run alone on the same block parameters) and not at all at fast, where the phase error averages -1336 ps over the last ten cycles (note on the loop bench, results). The logic bench counted 6 failed checks on the RTL with the DIV_N write restart (`coldstart_n6` and `relock_warmed` at tt and fast) and 4 on that of commit 1ef22dc (`relock_warmed` at tt and fast).

## Fix

None in the loop bench, whose settling case (the RTL's interpolated preset, natural start phase, N = 10) is unchanged. The logic must lock this case again, and the loop bench must then be rerun.
