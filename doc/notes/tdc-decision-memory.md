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

## Stage that commits early

The StrongARM stage now cuts off its input pair about 110 ps after the clock, and its hysteresis is smaller. With the ngspice variable `tdc_lagging` set, the `tdc` deck runs its search a second time from the lagging side. Each round then starts 8 ring stages behind zero phase, tests from lagging to leading phase, and counts a cycle only after a lagging one, and the post script prints both values of every threshold. The figures below come from `signoff sim` of `tdc_nominal` at tt with `set tdc_lagging` among the `[spice]` init lines (schematic, nominal devices, circuits of commit 917c3c9). Both searches closed in four rounds of nine cycles, and no gap was wider than 1.0 ps.

| threshold | after a leading cycle (ps) | after a lagging cycle (ps) | difference (ps) | difference (LSB) |
|---|---|---|---|---|
| 0 | 0.00 | 2.32 | 2.32 | 0.091 |
| 1 | 27.03 | 32.02 | 4.99 | 0.195 |
| 2 | 55.10 | 58.24 | 3.13 | 0.123 |
| 3 | 78.19 | 82.31 | 4.12 | 0.161 |
| 4 | 105.86 | 108.11 | 2.26 | 0.088 |
| 5 | 128.72 | 132.81 | 4.08 | 0.160 |
| 6 | 156.03 | 159.21 | 3.18 | 0.124 |
| 7 | 178.98 | 183.10 | 4.12 | 0.161 |

Both columns are the post script's `threshold_K_ps` and `threshold_lag_K_ps`, which count from the leading value of threshold 0 (a phase of 127.9 ps) towards earlier phase, so a positive difference means that the lagging value lies earlier. The step is 25.57 ps and the ring period 22.59 steps. The hysteresis is now 0.09 to 0.20 LSB (2.3 to 5.0 ps), against about 0.23 LSB on the old stage. The even thresholds show 2.3 to 3.2 ps and the odd ones 4.1 to 5.0 ps. Each difference is known to within about 1 ps, so this run suggests a split between even and odd stages but does not prove it. The DNL is 0.106 LSB after a leading cycle and 0.150 LSB after a lagging one. The latest bit change was 0.615 ns after the edge, in the leading search. The run took 330 s of CPU time, against 190 and 208 s for two runs of the same deck without `tdc_lagging`, at a load average of about 3.5, so the second search costs about as much as the first.

On the drawn core (extracted, `signoff run signoff/tdc.toml` on commit 6d57e14) the hysteresis is 0.08 to 0.12 LSB at tt, slow and fast, and the DNL after a lagging cycle 0.21, 0.20 and 0.22 LSB. The loop model does not carry this dead band yet (listed in `signoff/pending`).
