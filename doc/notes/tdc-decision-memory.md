# TDC: thresholds that depend on the previous code

## What was seen

The first version of the threshold search at tt (schematic, nominal devices) gave a DNL of 0.34 LSB, where the phase sweep had given 0.11 LSB. Its first spacing was 37.8 ps against 30.0 ps in the sweep. In that version every round started with a cycle far ahead of the thresholds and then tested the gaps from threshold 0 to threshold 7, so most tests followed a cycle of a very different phase.

A scratch round at tt with `div_clk` 110 ps behind `ref_tdc` showed the effect on stage 0. After a leading cycle (code 8) the bit came out 1, and after a lagging cycle (code 0) it came out 0. In both cases `r_b` starts to fall about 85 ps after the even clock. After a leading cycle the stage then turns over, and `s_b` wins 0.81 ns after the clock.

## Cause

At the sampling instant the edge of `div_clk` has not reached the taps of the stage yet, so the stage starts to decide on the resting levels and the taps swing across during its regeneration. The outcome is a race between regeneration and the input swing. The load that the NAND latch puts on `s_b` and `r_b` depends on the state that it holds, so the previous decision tips the race. Each threshold therefore has two values. The one approached after a leading cycle (bit still set) lies later than the one approached after a lagging cycle (bit cleared).

The difference is nearly the same for every stage. Two scratch runs of the search deck at tt (schematic, nominal devices, code read 3.5 ns after the edge) put it between 5.1 and 6.2 ps for thresholds 1 to 7, about 0.2 LSB.

| threshold | after a leading cycle (ps) | after a lagging cycle (ps) |
|---|---|---|
| 1 | 80.5 | 74.5 |
| 2 | 54.6 | 48.7 |
| 3 | 26.4 | 21.3 |
| 4 | 1.0 | -4.9 |
| 5 | -26.9 | -32.3 |
| 6 | -52.6 | -58.5 |
| 7 | -79.5 | -85.7 |

Phase is `t(div_clk) - t(ref_tdc)`, so positive when `div_clk` lags. Threshold 0 was never approached from the lagging side in those runs.

## Fix

The bench keeps the definition that the phase sweep used, where the cycle before each sample had nearly the same phase and the bit under test was still set. The tests of each round run from leading to lagging phase, and a sample counts for bit K only when the cycle before it left bit K at its leading value. The deck and `measure.tdc.pooled_codes` apply the same rule. With it, the second scratch run gave 0.16 LSB at tt. Seven of its eight thresholds fell inside the 2.5 ps brackets of the sweep, and the eighth lay 0.3 ps outside, within the search's own gap.

The stage itself is unchanged. In lock the code moves by one step at a time, so the loop sees the threshold after a code on the same side most of the time. The 0.2 LSB of hysteresis is a small dead band in the phase detector and belongs in the loop model.
