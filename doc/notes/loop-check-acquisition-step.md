# Loop bench: the check's step recovers too slowly in the acquisition gear

On the RTL of commit 1ef22dc (acquisition gear factors 2 and 8 for two cycles of loop latency, no gear bound) the transistor check of the loop bench failed at tt (schematic, run `signoff sim signoff/igla.toml loop --corner tt`). The 2 tau step moved `fine` from 1108 to 1101 on its first update, the right way, but the error was -66.2 ps at the end of the check against -53.0 ps at the step, so the check reported a wrong correction.

## Cause

The check starts at the TRACK entry, so all of its ten cycles run in the acquisition gear. With a proportional factor of 2 instead of 4 and a second cycle of latency, the first update after the step is 7 codes where it was 15 to 18, and the error still grows for two cycles after the step and then stays between -64.8 and -68.1 ps to the end. The model shows the same response from the same start (-61.6 ps at the end, `model_error_pct` 7.0), so the transistor blocks are not the cause. At fast the error falls from -43.0 to -28.9 ps and the check passes, but the model recovers faster than the transistors there (`model_error_pct` 25.3).

## Fix

None in the bench yet. The check keeps its ten cycles and its verdict, which a step response slower than eight cycles fails by design. The logic's gear or the check's length must change, and both are decisions for the loop's design rather than for the bench.
