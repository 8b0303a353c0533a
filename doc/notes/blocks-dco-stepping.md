# Blocks bench: DCO points run at too coarse a step

In the first full run of the `blocks` bench at tt, the first point of every band but band 0 ran at about 41 steps a DCO cycle, and the step and length of every point after the probe came out undefined in a scratch run before that.

## Cause

- Each transient takes its step from the period of the point before it, and the points of a band run from fine 2047 down. The first point of band B + 1 followed fine 0 of band B, which is up to 25 % slower, because adjacent bands overlap.
- `destroy all`, which frees the waveforms after each point, also removes every vector made by `let`, including the period.

## Fix

- The first point of a band now takes the period of the first point of the band before, which is always faster.
- The period is kept in a string variable (`set period_text = "$&period"`) across `destroy all`.
