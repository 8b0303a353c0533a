# Measurement conventions

The `measure` package turns ngspice waveforms into the figures that the benches print. Every function works in SI units (seconds, volts, amperes, hertz) unless its name carries another unit (`_mhz`, `_mw`, `_pct`, `_ps`). Anything it cannot measure raises `MeasureError`, and the post scripts turn that into a message and a non-zero exit, so a missing or broken input is never read as a pass.

## Waveform files

Decks write waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The file then has one header line of vector names and one time column. `read_wrdata` returns the columns by the names ngspice wrote (`v(div_clk)`, `i(vdd)`), with the first column always under `time`.

We reject a file that is missing or empty, has no header, repeats a column name, has a non-numeric field or a short row, contains NaN or infinity, or has a time column that goes backwards. Equal consecutive times are accepted.

Note that without `wr_singlescale` ngspice writes a time column in front of every vector. The reader reports that as a repeated `time` column instead of reading the wrong columns.

## Clock edges

An edge is the time at which the signal crosses a level, interpolated linearly between the two samples around it. Rising and falling crossings are kept apart. The default level is half the signal's own swing. With a hysteresis band, a crossing counts only once the signal has left the band on the far side, and the edge is placed at the last crossing of the level before that.

| function | result |
|---|---|
| `crossings(time, values, level, direction, hysteresis)` | edge times, `direction` is `"rise"` or `"fall"` |
| `rising_edges`, `falling_edges` | the same at the signal's mid level |
| `periods(edges)` | differences of consecutive edges |
| `frequency(edges, start, stop)` | whole cycles between the first and last edge in the window, over their span |
| `frequency_last(edges, cycles)` | the same over the last `cycles` periods |
| `duty_pct(time, values)` | high time over whole periods, in percent |

## Loop figures

The phase error of a reference edge is `t_fb - t_ref` for the nearest rising edge of the feedback clock, so a lagging feedback clock gives a positive error. The settle time is the first phase sample after a given instant from which every later error stays inside the band. It is `None` when the last sample is still outside.

`judge_lock` returns 1 only when all three of these hold, and otherwise 0 with every failed condition in its reason:

- the lock signal rose and stayed high to the end of the run (a signal that is high from the start never rose);
- the largest error after the last rise of lock is within the bound;
- the output frequency is within the given relative tolerance of `N * f_ref`.

## Power

ngspice reports the current of a voltage source as flowing into its positive terminal, so a supply that delivers power shows a negative current. `supply_power_mw` therefore sums `-V * I` over the supplies and averages it over the window, weighted by time. A supply that delivers power gives a positive figure. A negative total means a source was probed the wrong way round.

## DCO bench

The DCO bench writes `dco_freqs.txt` with one line per setting (`band fine frequency_hz`) for bands 0 to 15 at fine codes 0 and 2047. A band's span is the interval between its two frequencies. We do not assume which band is faster, because the overlap of two intervals does not depend on it.

| figure | definition |
|---|---|
| `f_low_mhz`, `f_high_mhz` | lowest and highest frequency in the table |
| `overlap_min_pct` | smallest overlap of bands b and b + 1 over the narrower span, negative for a gap |
| `overlap_min_band` | the lower band number of that pair |
| `acq_lo_bB_mhz`, `acq_hi_bB_mhz` | acquisition window of band B, fine codes at 0.2 and 0.8 of full scale |
| `acq_overlap_min_pct`, `acq_overlap_min_band` | the same overlap for the acquisition windows |
| `tracking_lsb_ppm_max` | largest `(f(2047) - f(0)) / 2047` over the band centre |
| `fine_span_min_pct` | smallest `f(2047) - f(0)` over the band centre |

A missing, repeated or unexpected band or code, a garbled line, a frequency that is not positive, or a band without span stops the script.

## TDC bench

The TDC bench searches for its thresholds in rounds and writes one file for each, `tdc_round_N.txt` with N counting from 0. In every cycle of a round, the phase is `t_div - t_ref` to the nearest rising edge of `div_clk`, so positive when `div_clk` lags. The bits are read 8 ns after the edge of `ref_tdc`, after the stages are precharged again, at half of `SIGNOFF_VDD` (or half the swing of `ref_tdc` when it is not set).

The first cycle of a round follows the operating point and is kept only to find the leading value of each bit, its value at the most leading phase of the run. Every later cycle is a sample of bit K only when the cycle before it left bit K at that leading value, because a stage remembers its last decision (see "TDC: thresholds that depend on the previous code"). Sorted by phase, the samples of every bit must change exactly once. The threshold is placed midway between the two samples around the change, and their distance is the gap of that threshold.

| figure | definition |
|---|---|
| `threshold_K_ps` | distance of threshold K from threshold 0, positive along the order of K |
| `tdc_step_ps` | mean of the seven steps |
| `dnl_max_lsb` | largest `abs(step / mean step - 1)` |
| `code4_centre_ps` | phase midway between thresholds 3 and 4 |
| `threshold_gap_ps`, `threshold_gap_lsb` | widest gap of the eight thresholds, in ps and over the mean step |
| `tdc_order` | 1 when threshold K moves to earlier `div_clk` as K grows, -1 for the reverse |
| `tdc_polarity` | 1 when a leading `div_clk` sets the bits, -1 when it clears them |

The script fails when there is no round file or the rounds are not numbered from 0 without a hole, when a bit changes more or less than once, when the bits disagree on polarity, when the thresholds are not monotonic in K, or when a gap is wider than 0.05 LSB. It does not fail on `tdc_order = -1` or `tdc_polarity = -1`, which describe a TDC that measures but reads with the wrong sign for the loop.
