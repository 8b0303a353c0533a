# Transistor DCO after a start and after a code step

The loop bench's check at tt showed the transistor DCO slower to answer a code step than the model, and the model had neither a start transient beyond the slow start nor any code-step dynamics. The block characterisation now measures both on the DCO deck at the N = 10 lock code (run `transient`, see the note on the block characterisation), and the model carries them.

## Start drift

At a held code the frequency keeps rising for the whole of the first 20 reference cycles after a start. Against the steady period that the band table uses (the last divider cycle of the first 24 periods), tt reads:

| reference cycle after the start | 0 | 1 | 2 | 3 | 4 | 5 | 10 | 15 | 19 |
|---|---|---|---|---|---|---|---|---|---|
| frequency (ppm) | +295 | -217 | +288 | +668 | +989 | +1165 | +1887 | +2369 | +2561 |

The drift is still about +50 ppm a cycle at cycle 19. A scratch run of the same deck with the bias raised 380 ns ahead of the start, as the loop bench's decks raise it, gave the same drift within 300 ppm (+2874 ppm at cycle 19), so it comes with the ring's start and not with the bias start. In the loop check the DCO rose by about 1000 ppm over the first three cycles, close to this.

## Code step

A step of 8 codes up (909 to 917 at tt) and back down slows the DCO for a few periods whichever way the code goes. The mean of the two responses therefore reads an overshoot, and the response is split into a linear part, which changes sign with the step, and a glitch common to both:

| DCO period after the change | 0 | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|---|
| linear response (share of the step) | -0.92 | 0.07 | 0.50 | 0.78 | 0.99 | 0.96 |
| glitch (ppm) | -23195 | -12982 | -7144 | -3176 | -1859 | -614 |

The linear part moves the wrong way for one period and settles within about four periods, so a code step lands well inside one reference cycle. The glitch cost 53 ps of phase in that run, but only 9 ps in a scratch run of the same step at another phase of the DCO cycle. In the loop check the glitch followed the bits: changes that only turned bits off gave none (925 to 909 at tt), changes that turned low bits on cost 6 to 24 ps, and the mid-scale carry at fast cost about 460 ps (see the note on the loop check at fast).

## What changed

- The model scales the frequency by the measured start drift and passes each code change through the linear response. It first left the glitch out, since one measured step could not give its dependence on the bits. It now adds the glitch measured for each kind of change (see the note on the start drift and code-change cost).
- The slow response seen in the check at tt was mostly the start drift (about +350 ppm a cycle there), which had taken more than half of a 16-code correction by the fourth cycle, and not a slow DAC.

The glitch and the drift belong to the DCO and its DAC. Both must be brought down in that block (the start drift to about 1e-4 of f and every code change, the major carry included, within a few DCO periods of its own step) before the model can do without them.
