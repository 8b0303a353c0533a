# Transistor DCO slower than the model after a code step

The loop bench at tt (run `signoff sim signoff/igla.toml loop --corner tt`, schematic) failed its check on the 2 tau step, and `model_error_pct` was 79 % against the limit of 20 %. The first update after the step moved `fine` the right way (924 to 908), but the phase error kept growing for two more cycles before it turned, while the model turned at once.

| cycle of the check | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistor error (ps) | 3.6 | 4.4 | -51.9 | -60.4 | -60.9 | -49.4 | -29.5 | -0.4 | 12.0 | 16.1 |
| model error (ps) | 3.6 | 5.7 | -46.9 | -47.2 | -23.1 | 3.7 | 20.9 | 28.2 | 24.0 | 18.7 |
| fine held in the cycle | 924 | 924 | 924 | 908 | 908 | 905 | 903 | 910 | 916 | |
| transistor DCO (ppm from 1 GHz) | -53 | 481 | 872 | -63 | -1155 | -2113 | -3048 | -1214 | -368 | |

Both runs start from the same measured state (33 ppm, 3.6 ps) and the RTL gives the same codes, so the difference lies in the DCO. The last row, from the DCO edges of each reference cycle, shows two effects that the model does not have:

- at a constant code the frequency rose by 900 ppm over the three cycles after the start, beyond the slow start that the block characterisation lists (it stops at 0.1 % of the steady period),
- a step of 16 codes down, worth -2700 ppm, reached the DCO over about three reference cycles instead of one DCO period.

We first read the second effect as a DAC that takes 20 to 30 ns to land a code step. The transient run of the block characterisation later showed that a step lands within about four DCO periods and that the frequency at a held code keeps rising by about 2500 ppm over the first 20 reference cycles, so most of the slow turn was the start drift (see the note on the transistor DCO after a start and after a code step). The model now carries the measured start drift and linear step response, and the comparison run is scaled to the drift-free frequency behind the check's start window. No limit was changed.
