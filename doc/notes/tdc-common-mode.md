# TDC: sampling stages that decided in pairs

## What was seen

In the first phase sweeps of the TDC at tt (scratch decks on the schematic cells, before the `tdc` bench existed) the code moved in steps of two. Stages 3 and 4 changed at the same phase, and so did 1 and 2, and 5 and 6. Each pair shares one even tap (t2, t4, t6) on its `inn` input.

## Cause

For a rising edge of `div_clk` the even taps fall and the odd taps rise. A stage whose taps are (odd, even) sees both inputs high around its crossing, near 1.46 V at tt. A stage whose taps are (even, odd) sees both low, near 0.34 V, because an inverter edge is not much slower than one stage delay. The NMOS input pair of the StrongARM barely conducts at that level, so the even stage decides late and follows whichever tap moves next. With ramp inputs on a single stage the decision came 20 to 22 ps later at the low crossing than at the high one, at all three corners. That is close to one step, which merges the thresholds in pairs.

Adding a PMOS input pair in parallel, between the internal nodes and the tail, moved the two crossings by less than 5 ps and was dropped.

## Fix

- The input pair is LVT (`nfet_01v8_lvt`, 1 um), which shortens the decision at both levels.
- `tdc_replica` has two clock drivers from the same node. `clk_even` (8/16 um) drives stages 0, 2, 4 and 6, and `clk_odd` (3/6 um) drives 1, 3, 5 and 7. The odd clock is about 20 ps later at tt (scratch deck on the schematic cells), which puts the two kinds of stage back on one grid.

The residual alternation shows in the `tdc_nominal` bench (schematic, nominal devices, threshold search). At slow the spacings run 41.4, 31.9, 36.0, 31.8, 37.1, 32.3 and 35.3 ps, a DNL of 0.178 LSB, against 0.139 LSB at tt and 0.168 LSB at fast (commit b03994f). The search resolves a DNL to about 0.04 LSB (see "TDC threshold search"). A stage that works at both input levels (a complementary StrongARM) would remove the skew, and it is the first candidate if the DNL row is missed.
