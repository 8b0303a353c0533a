# DCO phase noise set by the bias mirror

The first noise budget at tt gave 32 ps rms at N = 10 and 37 ps rms at N = 6, against the specification's 15 ps and the plan's 7 ps for the DCO. The ring's own devices are not the problem. Almost all of the DCO's share comes through `vp`, the gate of the pMOS tails.

| DCO share in the loop, N = 6 (ps rms) | as drawn | bias block and `MD` silent |
|---|---|---|
| ring stages | 3.5 | 3.5 |
| `vp` (DAC, diode `MPD`, bias block) | 35.2 | 10.6 |
| `vn` (`MND`, `MPM`) | 6.6 | 6.6 |
| DCO in the loop | 36.0 | 13.0 |
| total with the TDC limit cycle and the reference | 36.7 | 15.1 |

Both columns come from the same noise trial at tt (schematic, see the noise budget note). The second column repeats the arithmetic with the noise of the bias block and of `MD` removed from the `.noise` tables, to show what a filtered mirror gate would give.

## Cause

The tails mirror the DAC current from the diode `MPD` with a ratio of 13 to 2 in each of the three stages. Any noise current into `vp` therefore moves the ring current, and a charge of 1 fC on `vp` shifts the output by 9.7 ps, more than four times the ring node's rms sensitivity of 2.2 ps. The white noise current into `vp` is 20 pA/√Hz, where a ring stage gives 6 pA/√Hz into its own node (rms over the cycle). Its largest parts are the bias block's own devices (`xm3`, `xm6`, `xm7`, `xm4` and the `res_high_po` body), which reach `vp` through `MD` and `MBASE` with a gain of two, then `MD` itself, then the flicker noise of `MPD`. Their flicker corner is near 85 kHz, so most of the jitter lies between that corner and the loop bandwidth, where the loop cannot remove it.

## Fix

The fix belongs to the DCO and bias blocks and is not made here. Two steps are needed to reach the plan's 7 ps:

- filter the gate of `MBASE` (node `vb`) with a kit resistor and capacitor well below 10 kHz, so that the bias block and `MD` no longer reach `vp`;
- lower the relative noise of the mirror itself (`MPD`, `MBASE`, `MND`, `MPM`), by running more current in the DAC branch with a smaller tail ratio and by longer devices for their flicker noise.

The first step alone brings the total to about 15 ps at N = 6, which only just meets the specification and leaves no margin for the slow corner.
