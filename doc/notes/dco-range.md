# DCO range re-sized for the temperature-shaped bias

The constant-gm bias gave the locked corners an offset that helped the range: the slow corner is hot, where that current was high, and the fast corner is cold, where it was low. With a bias current that now falls with temperature the offset turns the other way, so the old ring (397 MHz to 1.51 GHz at tt) would no longer have reached 1.0 GHz at slow with margin nor 600 MHz at fast. In a scratch run with the new bias and the old ring (about 23 uA into `ibias`), the range at tt was 437 MHz to 1.60 GHz, and band 15 at mid-scale ran at 897 MHz at ff, 1.89 V and -40 C, so the fast corner could not have reached 600 MHz.

## Changes

| item | before | after | reason |
|---|---|---|---|
| fixed capacitor on each ring node | 3 x 3 um | 3.5 x 3.5 um | bands drift alike, since band 0 is less switch limited |
| band unit capacitor | 1.5 x 1.5 um | 1.9 x 1.9 um | wider range, so that fast reaches below 600 MHz |
| stage switches MPI / MNI and MNR | 8 / 4 um | 8.8 / 4.4 um | fine span at slow |
| bias output copy M5 | 1:1 | 1.375:1 | 28.5 uA into `ibias` at tt for the top of the range |

The stage tails (13 units on each side) and the DAC are unchanged. The DAC's full scale moves with `ibias`, so it is about 1.4 times its old value at tt, and its ratio to the base current is the same.

We tried switches 1.5 and 2 times wider, with 10 or 13 tail units, in scratch runs. They gave fine spans of 27 to 31 % at every corner, but the held-code drift then grew to 9 to 10 % at slow and fast, because band 0 became much less sensitive to the control current than band 15. A larger fixed capacitor (4 x 4 um) made all bands drift alike, but cost speed and fine span at slow. The sizes above are the compromise between fine span, range and drift.

## Results

All figures come from the schematic, bench `dco` at each corner, loaded by the divider at N = 10 and the output buffer into 200 fF (`signoff sim signoff/igla.toml dco --corner X`, runs `build/final/dco_X` with the compensated bias). Every figure equals that of the first, uncompensated version to the digits printed, since the compensation adds no DC path and the bench starts from the operating point.

| figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency (MHz) | 361 | 248 | 545 |
| highest frequency (MHz) | 1529 | 1064 | 2249 |
| smallest band overlap (%) | 56.3 | 43.6 | 63.9 |
| smallest acquisition window overlap (%) | 25.6 | 4.1 | 38.8 |
| smallest fine span, band 0 (% of centre) | 26.4 | 22.4 | 28.9 |
| largest tracking LSB (ppm of f) | 180 | 151 | 206 |
| held-code drift (% of f) | 1.40 | 4.22 | 4.67 |
| bench CPU time (min) | 8.4 | 8.0 | 12.4 |

The range is 361 MHz to 1.53 GHz at tt, a little narrower at the top than the 1.63 GHz we aimed for. Raising the current further would have cost fine span and drift at slow. Every range row is met at every corner, and the acquisition windows overlap at every corner, most narrowly at slow between bands 0 and 1.

## Crossings

Bench `dco` was run once outside signoff at the two temperature crossings (`signoff sim ... dco --corner slow --at temp=-40` and `--corner fast --at temp=105 --at vdd=1.71 --at vdda=1.71`, schematic). These runs are of the first, uncompensated version and were not repeated:

| figure | ss, 1.71 V, -40 C, high R and C | ff, 1.71 V, 105 C, low R and C |
|---|---|---|
| lowest frequency (MHz) | 233 | 474 |
| highest frequency (MHz) | 1051 | 1825 |
| smallest band overlap (%) | 59.7 | 51.3 |
| smallest acquisition window overlap (%) | 29.5 | 18.7 |
| smallest fine span, band 0 (% of centre) | 30.4 | 21.4 |
| largest tracking LSB (ppm of f) | 175 | 179 |
| held-code drift (% of f) | 4.21 | 1.63 |
| bench CPU time (min) | 10.2 | 9.0 |

Every range row holds at both crossings. The slow and cold case reaches only 1051 MHz, because at ss the ring slows on cooling more than the larger cold current makes up. The held-code drift of a crossing is measured at its own process and supply, so the slow and cold case repeats the slow corner's figure within the run's accuracy.

## Divider at the top frequency

The first divider cell was checked at the DCO's top frequency at each corner with bench `div_top` (`signoff sim benches/crossings.toml div_top --corner X --at ftop=F`, schematic, runs `build/final/div_top_X`):

| corner | input (GHz) | top of the range (MHz) | ratios at N = 6, 8, 10 | duty (%) |
|---|---|---|---|---|
| tt | 1.55 | 1529 | 5.9997, 8, 10 | 53.1 to 65.8 |
| slow | 1.10 | 1064 | 5.9995, 8, 10 | 52.9 to 65.9 |
| fast | 2.30 | 2249 | 5.9995, 8, 10 | 53.6 to 65.7 |

N = 6, 8 and 10 divide correctly at every corner, so `div23` was not changed. An earlier check with the `div` deck at 1.7 and 1.9 GHz at tt and 2.5 and 2.7 GHz at fast gave the same result.
