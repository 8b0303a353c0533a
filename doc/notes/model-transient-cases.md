# Model: cases lost with the DCO transient at slow and fast

With the measured start drift and code-step response in the DCO model, the logic bench (`python3 benches/logic.py`, model, committed parameter sets of this tree) fails four checks where it failed none before:

| corner | case | failure |
|---|---|---|
| slow | `coldstart_n6` | no lock within 3000 reference cycles |
| slow | `relock_down` | start offset 0.1 ns out of reach by 0.056 ns |
| fast | `coldstart_n6` | no lock within 3000 reference cycles (start offset 4.53 ns) |
| fast | `relock_up` | no relock within 1000 reference cycles |

Every case at tt passes, and the model bench's cases on the tt set give 8 failed checks, all in the warm-ups as before (cold start 9.86 µs, relock 2.11 µs, `step_error_pct` 7.5).

The cause is not found yet. What is known:

- The transient is measured at the N = 10 lock code alone and applied at every code and band, N = 6 included. At slow the start drift reaches +5095 ppm after 20 reference cycles (+2561 ppm at tt, +869 ppm at fast), and the model holds it there for the rest of the run.
- The linear step response moves the wrong way in its first one or two periods at every corner (-0.92 at tt, -0.81 at slow, -1.32 and -0.31 at fast), which delays each correction by about two DCO periods.
- A relock start offset is set by shortening the start delays, and the drift of the first periods now moves the natural offset, which puts 0.1 ns out of reach at slow.

The next steps are a transient run at the N = 6 lock code, and a trace of the two N = 6 cold starts. No limit was changed and the cases stay in.
