# DCO drift with temperature at held codes

Held codes do not survive a warm-up from -40 C to 105 C. In a scratch deck at the tt process and 1.8 V (schematic, with the `bias` cell, the divider and the output buffer as loads), band 1 at fine 906 gives 1.0 GHz at -40 C. With the same codes the DCO runs as follows:

| temperature (C) | frequency (MHz) | drift from -40 C (% of f) | drift (% of the fine span at -40 C) |
|---|---|---|---|
| -40 | 999.7 | 0 | 0 |
| 27 | 1197.3 | +19.8 | +51 |
| 105 | 1355.6 | +35.6 | +92 |

The fine span of band 1 at -40 C is 812.8 to 1199.9 MHz (387 MHz). A loop that locks cold at fine 906 has only 906 codes (about 44 % of the span) below it, so it reaches fine 0 at about 20 C and loses lock on further warming.

## Cause

The ring current follows `ibias`, and the constant-gm bias makes a current that rises with temperature, since the carrier mobility falls. The ring frequency rises with it. At 27 C the same band and code are 20 % fast.

## Fix

The bias now gives a current that falls with temperature, and the DCO range was re-sized for it (see the notes on the bias over temperature and on the DCO range). Its start-up loop is compensated (see the note on the bias compensation). The table comes from runs `build/final/dco_X` of the compensated cell, which repeat the first version to the digits printed. Bench `dco` holds bands 0, 5, 10 and 15 at fine 1024 and runs each at -40, 27 and 105 C with the corner's process and supply. It prints the largest change between any two temperatures as a share of the frequency at 27 C (`drift_pct`, worst band, and `drift_bN_pct` for each band):

| corner (process, supply) | band 0 | band 5 | band 10 | band 15 | worst |
|---|---|---|---|---|---|
| tt, 1.8 V | 1.40 | 0.95 | 0.34 | 0.27 | 1.40 |
| slow (ss, 1.71 V) | 4.22 | 3.81 | 3.38 | 3.00 | 4.22 |
| fast (ff, 1.89 V) | 3.58 | 3.85 | 4.37 | 4.67 | 4.67 |

At tt, band 0 at fine 1024 runs at 1370.7, 1381.9 and 1390.0 MHz at -40, 27 and 105 C, against 999.7 to 1355.6 MHz for band 1 before the fix. At slow every band runs faster when hot (band 0 from 934.8 to 975.0 MHz), and at fast every band runs slower when hot (band 15 from 717.3 to 684.4 MHz).

The 4 % row is met at tt and missed at slow and fast. A second attempt to narrow that spread from the bias found no knob that moves it enough (see the note on the bias over temperature).

## Crossings

At the passives crossings (bench `dco`, schematic, runs `build/final/dco_slow_low_rc` and `dco_fast_high_rc` of the compensated bias) the worst drift was 1.60 % at ss, 1.71 V with low R and C, and 4.19 % at ff, 1.89 V with high R and C. The second misses the 4 % row in band 15 (449.8, 442.4 and 431.3 MHz at -40, 27 and 105 C), with the same sign and cause as the fast corner. The miss stays open until the bias slope or the band capacitance is changed.

## Third attempt: the quiet DCO

The held off plates and the steered DAC changed the ring's temperature behaviour as well. The DAC's base current now comes from an LVT device matched to the `ibias` diode, and the finger diode's drain is held near the fingers' drains by a native follower, so that the full scale keeps the slope that the bias shaping expects (notes on the steered DAC and on the follower drift). The `dco` bench in the CI run of commit 83a9821 (schematic) gives:

| corner | worst drift (% of f) | before (shaped bias, binary DAC) |
|---|---|---|
| tt | 1.12 | 1.29 |
| slow | 4.09 | 4.02 |
| fast | 4.22 | 4.47 |

At the crossings (`make crossings` on commit 75fd811) the drift is 4.10 % at slow and -40 C, 1.70 % at fast, 1.71 V and 105 C, 2.52 % at slow with low R and C and 3.45 % at fast with high R and C. The row is still missed at slow and fast after three recorded attempts, so it stays in `signoff/pending`. What is left is the ring's own temperature rise, whose slope changes sign between the slow and fast corners, so a bias slope that cancels it at one corner doubles it at the other. A band table re-measured at each temperature by a recalibration, or a fine span wide enough for the 4.2 % at the window's edge, would serve instead.
