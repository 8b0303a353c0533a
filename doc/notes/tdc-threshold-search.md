# TDC threshold search

The `tdc` bench finds the eight thresholds of the TDC by a search in rounds. The phase sweep that it replaced walked `div_clk` through 120 reference cycles at 2.5 ps a cycle, and most of those cycles fell between thresholds and told nothing new. The search spends its cycles next to the thresholds and closes each one to about 1/28 LSB.

## Method

The calibration run comes first. It gives the ring period, which sets the brackets and the goal of the search, and the offset between the two sources that puts the edges of `div_clk` and `ref_tdc` together.

Each round is one transient in which `div_clk` gets its own phase in every reference cycle. Between rounds the deck rewrites the PWL source of `div_clk` with `alter`, so the circuit is never parsed again and a mismatch sample keeps its devices. The code of each cycle is read 8 ns after the reference edge, once the stages are precharged again (see "TDC: code bits that settled late"), and the round ends 0.3 ns later.

- Each threshold starts in a bracket of 0.27 LSB on either side of its expected phase. The expected phases are fixed fractions of the ring period, taken from the nominal run at tt (see the table below).
- Every round tests the middle of each gap that is still wider than the goal, the ring period over 620. Thresholds that share a gap get evenly spaced points in it.
- The first cycle of every round lies 4.5 ring stages ahead of zero phase. It follows the operating point, so its code only sets the leading value of each bit and the state of the latches for the next cycle.
- The bounds of the first bracket are not tested. When a gap closes on a bound that no test has confirmed, the next round tests that bound. If the threshold lies beyond it, the gap is opened again by a whole bracket on that side. The search stops when no gap is left to test, or after ten rounds.

A search takes four rounds of nine cycles when no threshold lies in the outer sixteenth of its bracket, five when one does, and nine when a threshold lies outside its bracket. Over the nominal runs and the samples at tt below, no threshold lay more than 0.18 LSB from its expected phase, and every search took four rounds. Mismatch sample 1 at slow (`signoff sim signoff/igla.toml tdc --corner slow --samples 2`) had thresholds up to 0.24 LSB from their expected phases and took five rounds. Its DNL was 0.207 LSB, and sample 2 gave 0.215 LSB, against 0.217 and 0.231 LSB from the earlier search.

| threshold | expected phase (ring periods) |
|---|---|
| 0 | 0.18766 |
| 1 | 0.13547 |
| 2 | 0.09255 |
| 3 | 0.04568 |
| 4 | 0.00278 |
| 5 | -0.04394 |
| 6 | -0.08730 |
| 7 | -0.13284 |

The stages remember their last decision (see "TDC: thresholds that depend on the previous code"). The tests of a round therefore run from leading to lagging phase, and a cycle counts for bit K only when the cycle before it left bit K at its leading value. The deck follows this rule to place the next tests, and the post script follows it again on the waveforms. This is the threshold that the sweep measured, approached with the bit still set.

In the drawn core's own configuration (`signoff/tdc.toml`, which sets the ngspice variable `tdc_lagging`) the deck then runs the search a second time from the lagging side. Each of its rounds starts far behind every threshold, its tests run from lagging to leading phase, a cycle counts for bit K only when the cycle before it left bit K at its lagging value, and its brackets are centred on the leading thresholds just found. The post script prints the lagging thresholds and the hysteresis between the two sides. The benches of `signoff/igla.toml` run the leading search alone.

The post script takes the phase of every cycle from the waveforms, not from the source, and pools the rounds. The gap of a threshold is the distance between the two pooled samples around its change, and the threshold lies in its middle.

The calibration and the rounds save only the nodes that they read. With every node saved, each vector look-up of the search went through about 1,500 vectors, and the control loops between the rounds took about 1 s a round.

## Resolution

The goal is a gap of the ring period over 620. The ring period is 21.84 LSB at every corner, so the goal is about 0.035 LSB, and each threshold lies within half a gap of the true value. A step between two thresholds is then known to within one gap, so the DNL is known to within about 0.04 LSB. The measured gaps are a little wider than the goal because the phases read from the waveforms scatter by a few tenths of a picosecond about those set in the source. The widest measured gap was 0.044 LSB (tt, mismatch sample 3), and the post script fails when any gap is wider than 0.05 LSB.

Two searches with different test phases therefore give DNL figures that differ by up to about 0.04 LSB. In every case checked, the two brackets of a threshold overlapped. At fast, for example, the first spacing came out 23.76 ps in the earlier search and 24.55 ps in this one (DNL 0.137 and 0.168 LSB), while the brackets of threshold 0 were 84.19 to 84.79 ps and 84.73 to 85.42 ps.

## Latest bit change

The post script also prints `late_change_ns`, the latest crossing of any code bit after the reference edge before it, over every test cycle of the search. The first cycle of each round is left out, since it follows the operating point and not a decision. No row judges this figure. The latest changes come from stages within about 1 ps of their threshold (see "TDC: code bits that settled late").

## Run time

CPU time is the user time of `signoff sim`, on a machine shared with other simulations at a load average of 6 to 9, so it depends on the load.

| run | cycles | transients | CPU time (s) |
|---|---|---|---|
| earlier search, tt, mean of 10 mismatch samples | 58 | 6 | 50.2 |
| this search, tt, mean of 10 mismatch samples (two runs) | 36 | 4 | 28.9, 30.2 |
| earlier search, tt and fast, nominal devices, mean of the two | 58 | 6 | 50.5 |
| this search, tt, slow and fast, nominal devices, mean of the three | 36 | 4 | 26.6 |

Of a sample's time, about 3 s go to reading the netlist, 9 s to the calibration and the rest to the rounds. A cycle of a round costs about 0.55 s, because the rising and the falling edges of the reference each take some 180 time steps at the tight tolerances (see "TDC: code bits that toggled near their threshold").

## Results

All figures come from the schematic. The nominal figures come from `signoff sim signoff/igla.toml tdc_nominal --corner tt,slow,fast`, and the mismatch figures from `signoff sim signoff/igla.toml tdc --corner tt --samples 10`. Phase is `t(div_clk) - t(ref_tdc)`, positive when `div_clk` lags.

| figure | tt | slow | fast |
|---|---|---|---|
| TDC step, `tdc_step_ps` (ps) | 27.35 | 35.12 | 21.01 |
| DNL with nominal devices, `dnl_max_lsb` (LSB) | 0.139 | 0.178 | 0.168 |
| centre of code 4, `code4_centre_ps` (ps) | 13.8 | 21.8 | 9.8 |
| widest gap, `threshold_gap_lsb` (LSB) | 0.038 | 0.040 | 0.035 |
| latest bit change, `late_change_ns` (ns) | 4.96 | 5.16 | 4.47 |

Over the 10 mismatch samples at tt, the DNL ran from 0.058 to 0.206 LSB (sample 6), the step from 26.92 to 27.54 ps and the latest bit change from 3.76 to 5.20 ns. The earlier search gave a DNL of 0.063 to 0.214 LSB and a step of 26.88 to 27.56 ps on the same samples, and 0.140, 0.166 and 0.137 LSB with nominal devices at tt, slow and fast. The limit of both rows is 0.5 LSB.

`signoff run` holds the `tdc_dnl` row and its mismatch samples at tt alone, which is why `tdc_nominal` and its row `tdc_dnl_nominal` judge every corner. `signoff sim` with `--corner` moves the samples to that corner.
