# Step response slower on transistors than in the model

The 2 tau step of the transistor check at tt recovers about one cycle later than the same step in the model, so `model_error_pct` is 41 % against the limit of 20 %. The figures below come from a hand run of `benches/loop.py --params` on the block parameters of the model bench's tt run (schematic), with the model start corrected as in the note on the model start race.

| cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| transistor response (ps) | -50.7 | -46.4 | -23.7 | 1.0 | 33.4 | 56.5 | 64.8 | 72.4 |
| model response (ps) | -39.9 | -26.4 | 0.7 | 30.8 | 51.7 | 62.5 | 62.4 | 61.1 |

Both runs start from the same measured state (-29 ppm, first error -24.7 ps in the transistor deck and -24.8 ps in the model), and the RTL moves `fine` through the same codes. The difference lies in the DCO. The periods of the transistor DCO in the check show two effects that the model does not have:

- the frequency still rises by about 570 ppm over the 10 to 20 periods after the start at a constant code, after the slow start that the block characterisation lists (which ends at 0.1 % of the steady period),
- a fine code step reaches the DCO only partly within the first reference cycle. The step from 926 to 918 gave -600 ppm in the first cycle against -1360 ppm expected from K_DCO, and every rising step dips the frequency by 0.3 to 0.5 % for two or three DCO periods before it rises (the glitch of the dump switches described in the note on DAC settling).

Together they cost about 11 ps in the cycle before the step sample, which is a fifth of the response's peak, and the lag of every later correction adds to it.

The model must take the DCO's response to a fine code step (the period sequence after a step of a few codes up and down about the lock code) and the start transient down to about 1e-4 of the steady period. The block characterisation must measure both. A faster DAC settling in the DCO would narrow the gap from the other side. No limit was changed.
