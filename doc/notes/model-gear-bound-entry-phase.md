# Model: late TRACK entries do not lock with the 32-cycle gear bound

## What happened
With the acquisition gear bounded at 32 cycles (commit 2cf5874, merged as b66a8fb), the cold starts whose TRACK entry is delayed by 2 to 6 eighths of a reference period stopped locking. The model bench on the committed parameter sets (`python3 benches/model.py --params tests/cases/params_CORNER.json`, model) lost 15 of the 40 cold starts at tt, 6 at slow and 23 at fast, at every ratio. Before the bound every cold start locked at every corner, and the worst at each ratio lay between 9.4 and 15.2 us.

| corner | cold starts without lock in 3000 cycles | slower than 15 us |
|---|---|---|
| tt | N = 6 p3 to p6, N = 7 p3 to p5, N = 8 p4 and p5, N = 9 p3 and p5, N = 10 p3 to p6 | none |
| slow | N = 7 p4 and p5, N = 9 p2 and p3, N = 10 p3 | N = 9 p4 (16.9 us) |
| fast | N = 6 p3 to p5, N = 7 p3, p4, p6 and p7, N = 8 p2 to p7, N = 9 p0, p2 to p4 and p6, N = 10 p2 and p4 to p7 | none |

Every relock passed at slow (worst 1.65 us) and all but one at tt (3.02 us at N = 6, up 1.4 ns), where before the bound five relocks at N = 8 and 9 never relocked. At fast the bound made the relocks worse: before it only four at N = 6 failed, and with it 7 of the 64 at N = 6, 7, 8 and 10 were slower than 3 us or never relocked (at N = 7, 8 and 10), while all 16 at N = 9 failed because their cold start at phase 0 did not lock.

## Cause
A trace of `coldstart_n10_p4` at tt shows the sequence. The first feedback edge lands about 4.4 ns late, and the acquisition gear pulls the phase in with a large frequency offset (fine runs from the preset 1199 down to 891, while lock needs about 960). At 32 cycles the phase is still 1.5 ns late, so the gear ends with the codes saturated. With a quarter of the proportional gain and the integrator 70 codes from the lock code, the phase runs through zero and slips a whole period. From then on the tracking gear sits in a limit cycle of one slip every 60 to 100 cycles: fine swings between about 935 and 995 and the codes stay saturated on both sides. The 500-cycle time-out returns to SEARCH, and the restart lands at the same entry phase, so the case never locks.

## Fix
None in the model or the bench. The cases stay in and count in `model_checks`. Commit cf1e4d6 on the RTL side turned the bound off by default and set the acquisition gear factors to 2 and 8 for the two cycles of latency that the raw TDC capture adds. On that RTL every late entry locks at tt, while `coldstart_n7_p5` at slow and `coldstart_n8_p2` to `p5`, `coldstart_n9_p1` and `coldstart_n10_p2`, `p3` and `p5` at fast still never lock. On commit 659aee2, which also corrects the preset and Kp for the DCO's curvature, every cold start locks at every corner (see the note on the cases at every ratio).
