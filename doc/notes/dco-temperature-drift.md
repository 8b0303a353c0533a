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

Not done yet. The options are a bias whose current is flat in temperature (a PTAT and CTAT sum), or a band search again when the fine code nears either end in TRACK. The first belongs to the bias cell and the second to the logic.
