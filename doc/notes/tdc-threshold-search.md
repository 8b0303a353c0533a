# TDC threshold search

The `tdc` bench finds the eight thresholds of the TDC by a search in rounds. The phase sweep that it replaces walked `div_clk` through 120 reference cycles at 2.5 ps a cycle, and most of those cycles fell between thresholds and told nothing new. The search spends its cycles next to the thresholds and closes each one to about 1/32 LSB.

## Method

The calibration run comes first and is unchanged. It gives the ring period, which sets the span and the goal of the search, and the offset between the two sources that puts the edges of `div_clk` and `ref_tdc` together.

Each round is one transient in which `div_clk` gets its own phase in every reference cycle. Between rounds the deck rewrites the PWL source of `div_clk` with `alter`, so the circuit is never parsed again and a mismatch sample keeps its devices. The code of each cycle is read 8 ns after the reference edge, once the stages are precharged again (see "TDC: code bits that settled late"), and the round ends 0.3 ns later.

- Round 0 covers the span of 4.5 ring stages on each side of zero (about 5.5 LSB) with twelve equal steps, so every threshold lies in a gap of under one LSB.
- Every later round tests the middle of each gap that is still wider than the goal, the ring period over 704. Thresholds that share a gap get evenly spaced points in it.
- The search stops when no gap is left to test, or after nine rounds.
- The first cycle of every round lies at the leading end of the span. It follows the operating point, so its code only sets the leading value of each bit and the state of the latches for the next cycle.

The stages remember their last decision (see "TDC: thresholds that depend on the previous code"). The tests of a round therefore run from leading to lagging phase, and a cycle counts for bit K only when the cycle before it left bit K at its leading value. The deck follows this rule to place the next tests, and the post script follows it again on the waveforms. This is the threshold that the sweep measured, approached with the bit still set.

The post script takes the phase of every cycle from the waveforms, not from the source, and pools the rounds. The gap of a threshold is the distance between the two pooled samples around its change, and the threshold lies in its middle.

## Resolution

The goal is a gap of the ring period over 704. The ring period is 21.84 LSB at every corner, so the goal is about 1/32 LSB, and each threshold lies within half a gap (1/64 LSB) of the true value. A step between two thresholds is then known to within one gap, so the DNL is known to within about 0.03 LSB. The widest measured gap was 0.037 LSB (tt, mismatch sample 5), and the post script fails when any gap is wider than 0.05 LSB.

The sweep had a phase step of 0.09 LSB, so its thresholds were known to within 0.045 LSB and its steps to within 0.09 LSB.

## Run time

A run takes 58 reference cycles in six transients at every corner and in every sample, against 120 cycles in one transient for the sweep. The calibration run is the same in both.

| run | CPU time (s) |
|---|---|
| sweep, tt, nominal devices (`tdc` bench before the search) | 335 |
| search, tt, nominal devices | 248 |
| search, slow, nominal devices | 266 |
| search, fast, nominal devices | 296 |
| search, tt, mean of 10 mismatch samples | 241 |

CPU time depends on the load. The sweep ran on a lightly loaded machine, and the search runs shared the eight cores with other simulations at a load average of 8 to 9.5. An earlier scratch version of the search (62 cycles) took 160 s at tt under a lighter load.

## Results

All figures come from the schematic. The nominal figures come from `signoff sim signoff/igla.toml tdc_nominal --corner CORNER`, and the mismatch figures from `signoff sim signoff/igla.toml tdc --corner tt --samples 10`. Phase is `t(div_clk) - t(ref_tdc)`, positive when `div_clk` lags.

| figure | tt | slow | fast |
|---|---|---|---|
| ring frequency, `ring_mhz` (MHz) | 1674.6 | 1298.6 | 2190.2 |
| TDC step, `tdc_step_ps` (ps) | 27.34 | 35.27 | 20.90 |
| DNL with nominal devices, `dnl_max_lsb` (LSB) | 0.140 | 0.166 | 0.137 |
| centre of code 4, `code4_centre_ps` (ps) | 14.5 | 21.6 | 9.9 |
| widest gap, `threshold_gap_lsb` (LSB) | 0.031 | 0.034 | 0.032 |

Over the 10 mismatch samples at tt, the DNL ran from 0.063 to 0.214 LSB (sample 9), the step from 26.88 to 27.56 ps and the ring frequency from 1668 to 1682 MHz. The limit of both rows is 0.5 LSB.

`signoff run` holds the `tdc_dnl` row and its mismatch samples at tt alone, which is why `tdc_nominal` and its row `tdc_dnl_nominal` judge every corner. `signoff sim` with `--corner` moves the samples to that corner. Two mismatch samples at slow (`signoff sim signoff/igla.toml tdc --corner slow --samples 2`) gave 0.217 and 0.231 LSB, at 280 s of CPU each.

At tt with nominal devices the sweep gave a DNL of 0.106 LSB and the search gives 0.140 LSB. The difference lies within the 0.09 LSB that the sweep could resolve on one step.
