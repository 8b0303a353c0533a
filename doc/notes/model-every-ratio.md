# Model: cold starts and relocks at every ratio

## What happened
The model bench ran its cold starts at N = 6 and 10 only and its relocks at N = 10 only, and it checked a cold start only for lock within 3000 cycles. With both kinds at every ratio from 6 to 10 and each case held to its own limit (15 us and 3 us), the RTL of commit 1184ae2 failed 6, 3 and 4 checks at tt, slow and fast (model, committed parameter sets, `python3 benches/model.py --params tests/cases/params_CORNER.json`, 133 cases a corner):

| corner | failed case | figure |
|---|---|---|
| tt | `relock_n7_down_1.4ns` | relock 5.15 us |
| tt | `relock_n8_up_0.5ns`, `0.7ns`, `0.9ns`, `relock_n9_up_0.5ns`, `0.7ns` | no relock in 1000 cycles |
| slow | `coldstart_n9_p3` | cold start 15.20 us |
| slow | `relock_n8_up_0.7ns`, `0.9ns` | no relock in 1000 cycles |
| fast | `relock_n6_up_0.5ns`, `0.9ns`, `relock_n6_down_0.1ns`, `1.4ns` | no relock in 1000 cycles |

Every case at N = 10 passed, and so did every case at N = 6 but the four relocks at fast, which is why the earlier bench saw none of this.

## Cause
At the ratios that miss, the DCO gain about the lock code is larger than the average that the GAIN counts measure, so alpha is higher than designed. After a 1 % drift the loop swings between saturated codes of both signs, the acquisition gear never sees eight codes in range in a row, and the 500-cycle time-out sends it back to SEARCH. The slow cold start at N = 9 is late because GAIN moves one band and repeats both of its 256-cycle counts.

## Fix
The bench now holds every ratio, so these cases stay in as failures until the RTL fixes them: the acquisition gear bounded at 32 cycles, and the band chosen on 64-cycle counts before the 256-cycle ones. The note on the gear bound and late TRACK entries gives what the bound did to the same cases.

The 88 new cases cost 50 to 88 CPU-seconds a corner: the bench's cases took 177, 162 and 145 s at tt, slow and fast with 45 cases, and 227, 250 and 219 s with 133.
