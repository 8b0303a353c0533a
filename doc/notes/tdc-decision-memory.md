# TDC: thresholds that depend on the previous code

## What was seen

The first version of the threshold search at tt (schematic, nominal devices) gave a DNL of 0.34 LSB, where the phase sweep had given 0.11 LSB. Its first spacing was 37.8 ps against 30.0 ps in the sweep. In that version every round started with a cycle far ahead of the thresholds and then tested the gaps from threshold 0 to threshold 7, so most tests followed a cycle of a very different phase.

A scratch round at tt with `div_clk` 110 ps behind `ref_tdc` showed the effect on stage 0. After a leading cycle (code 8) the bit came out 1, and after a lagging cycle (code 0) it came out 0. In both cases `r_b` starts to fall about 85 ps after the even clock. After a leading cycle the stage then turns over, and `s_b` wins 0.81 ns after the clock.

## Cause

At the sampling instant the edge of `div_clk` has not reached the taps of the stage yet, so the stage starts to decide on the resting levels and the taps swing across during its regeneration. The outcome is a race between regeneration and the input swing. The load that the NAND latch puts on `s_b` and `r_b` depends on the state that it holds, so the previous decision tips the race. Each threshold therefore has two values. The one approached after a leading cycle (bit still set) lies later than the one approached after a lagging cycle (bit cleared).

The difference is nearly the same for every stage. The table compares the `tdc_nominal` run at tt with a scratch copy of the same deck whose tests run from lagging to leading phase and count a cycle only after a lagging one (schematic, nominal devices, both read 8 ns after the edge).

| threshold | after a leading cycle (ps) | after a lagging cycle (ps) | difference (ps) |
|---|---|---|---|
| 0 | 112.06 | 106.77 | 5.29 |
| 1 | 80.90 | 74.66 | 6.24 |
| 2 | 55.27 | 49.04 | 6.22 |
| 3 | 27.28 | 21.11 | 6.17 |
| 4 | 1.66 | -4.55 | 6.21 |
| 5 | -26.24 | -32.49 | 6.26 |
| 6 | -52.13 | -58.36 | 6.22 |
| 7 | -79.33 | -85.55 | 6.22 |

Phase is `t(div_clk) - t(ref_tdc)`, so positive when `div_clk` lags. The hysteresis is about 0.23 LSB. The DNL is 0.140 LSB for the thresholds after a leading cycle and 0.169 LSB for those after a lagging one.

## Fix

The bench keeps the definition that the phase sweep used, where the cycle before each sample had nearly the same phase and the bit under test was still set. The tests of each round run from leading to lagging phase, and a sample counts for bit K only when the cycle before it left bit K at its leading value. The deck and `measure.tdc.pooled_codes` apply the same rule. With the rule, a scratch run of the search at tt (code read 3.5 ns after the edge) put seven of its eight thresholds inside the 2.5 ps brackets of the sweep, and the eighth 0.3 ps outside, within the search's own gap.

The stage itself is unchanged. In lock the code dithers between neighbouring codes, so the bit at the boundary is decided after either state, and the loop sees the 0.23 LSB of hysteresis as a small dead band in the phase detector. It belongs in the loop model.
