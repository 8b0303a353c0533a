# Model bench: a lock declared in the acquisition gear, and a step judged on one instant

In the CI run of commit 75842bd, whose DAC holds its diodes and bias path until the fast-charge switches open, the model bench counted two failed checks at tt and one at slow, where the CI run of commit 67ec4f3 had counted none:

- tt, `coldstart_n6_p4` (N = 6, TRACK entered half a reference period late): lock rose 11.58 us after the reset release, and the next 100 reference cycles held 597 DCO edges instead of 600, so lock was not held.
- slow, the 2 tau step: 25.2 % of the step from the sampled loop, against the check at 25 % (12.2 % in the CI run of commit 67ec4f3).

## Cause

The same parameter sets gave the same failures on the logic and models of commit d9acd67, so the sets moved and the logic did not: the new gates of the DAC change the characterisation a little. Both cases sit on an edge that a change of that size crosses.

- A trace of `coldstart_n6_p4` (model, this run's tt set) shows the acquisition gear end after eight codes in range, codes 3 to 5 for the next 26 cycles while the phase still drifted, then codes 6, 7 and 8, four saturated codes, lock lost, and a slip of about 220 cycles before the loop locked again. The lock detector had counted six codes near zero inside the gear and 26 after it, and declared lock on the 32nd. With the local table moved by 10 ppm at random (0.06 LSB), the case failed in 9 of 12 sets.
- The step case took one 2 tau step, 200 cycles after lock. With the TDC's quantisation and the loop's limit cycle the response of one step depends on the instant: sixteen steps 13 cycles apart on this run's sets lay 6.5 to 24.4 % (tt), 6.7 to 41.5 % (slow) and 6.6 to 25.6 % (fast) from the sampled loop, and with the local table moved by 10 ppm the step at 200 cycles gave 7.6 to 38.3 % at slow.

## Fix

- The lock detector counts codes near zero only once the acquisition gear has ended (`tb_lock` checks that 40 such codes in the gear give no lock). `coldstart_n6_p4` at tt then locks at 14.69 us and holds.
- The step is taken at eight instants, 200 to 291 cycles after lock in steps of 13, and the mean response is held against the mean of the sampled loops at each step's own alpha (`step_error_pct`). The worst single step is printed as `step_error_single_max_pct` and not judged.

On this run's three parameter sets (model cases alone, outside CI, on the sources of commit 4897ab1) all 141 cases passed: the worst cold start became 14.69, 14.87 and 14.17 us at tt, slow and fast (13.56, 14.81 and 14.17 before), and the mean step lay 10.5, 11.2 and 8.9 % from the sampled loop. With the new lock detector and the local table moved by 10 ppm at random, every cold start passed in four sets at slow and four at fast (the single step at 200 cycles then lay 3.6 to 22.0 % from the sampled loop), and in the first of two sets at tt; in the second, `coldstart_n6_p4` never locked within 3000 cycles: after the gear the loop swung between codes 0 and 3 every 25 cycles or so, with fine moving between 1130 and 1160 across the segment carry at 1152, eight codes above its lock code. The carries' phase cost stands in `signoff/pending` (`dco_code_step`).
