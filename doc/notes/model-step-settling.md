# Model: the step comparison fails while the loop still settles

## What happened
On the RTL of commit cf1e4d6, the `step` case gave `step_error_pct` of 30.8 % at tt and 42.0 % at fast, above the 25 % that counts as a failure, and 21.3 % at slow (model, committed parameter sets, `python3 benches/model.py --params tests/cases/params_CORNER.json`). On the RTL before (commit 08a998d, same loop gain and latency) the figures were 13.8, 11.7 and 11.8 %.

## Cause
The case applies the 2 tau step 200 reference cycles after `lock` rises, and the loop has not settled by then. The likely reason is the acquisition gear of cf1e4d6, whose integral factor of 8 (16 before) hands the loop to the tracking gear further from its frequency, so that the tracking integral (beta = alpha / 32) pulls the rest in slowly. At tt the phase error still moved by about 0.03 TDC steps a cycle just before the step, which adds to the response and makes the simulated step slower than the sampled loop. The same step case with 2000 cycles between lock and the step (a copy of the testbench, run once at tt and fast) gave:

| corner | settling cycles | `step_error_pct`, two cycles of latency | one cycle of latency |
|---|---|---|---|
| tt | 200 | 30.8 | 29.5 |
| tt | 2000 | 18.2 | 22.4 |
| fast | 200 | 42.0 | 41.0 |
| fast | 2000 | 8.8 | 11.4 |

So the loop itself agrees with the sampled loop of two cycles of latency once settled, and the failure reports the settling tail after lock.

On the RTL of commit 659aee2, whose preset and Kp are corrected for the DCO's curvature, the same case gives 24.9, 15.8 and 3.4 % at tt, slow and fast, so it passes at tt by 0.1 % only. There the sampled loop of one cycle of latency fits about as well at tt and slow (24.0 and 14.9 %) and worse at fast (10.0 %).

## Fix
None in the bench, since the case stays as it was and the failure counts in `model_checks`. The tail after lock belongs to the loop: either the acquisition gear must leave the loop closer to its frequency, or the step case must wait longer, which is a change of the case and is left to the owners of the plan.
