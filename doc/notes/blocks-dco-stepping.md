# Blocks bench: DCO points run at too coarse a step

In the first full runs of the `blocks` bench at tt, the first point of every band but band 0 ran at about 41 steps a DCO cycle, and the step and length of every point after the probe came out undefined in a scratch run before that. A later run gave carry steps from 0.12 to 1.74 tracking LSBs where the run before had given 1.17 to 1.44, and it centred the points for N = 10 at fine 853 while the DCO reached 1 GHz at fine 910.

## Cause

- Each transient takes its step from the period of the point before it, and the points of a band run from fine 2047 down. The first point of band B + 1 followed fine 0 of band B, which is up to 25 % slower, because adjacent bands overlap.
- `destroy all`, which frees the waveforms after each point, also removes every vector made by `let`, including the period.
- With the step taken from the point before, neighbouring codes ran on different time grids. Their numerical timing errors, about 0.1 ps an edge, then no longer cancelled in a one-code difference (a tracking LSB is about 160 fs of a 1 ns period).
- The lock codes were chosen from the band table before it was scaled to the steady period, and the short window reads about 1.2 % fast.

## Fix

- The first point of a band now takes the period of the first point of the band before, which is always faster.
- The period is kept in a string variable (`set period_text = "$&period"`) across `destroy all`.
- Every point about a lock code runs at one fixed step, set from the target period.
- The first point of each sweep run now runs to its steady period, and the band table is scaled before the lock codes are chosen.
