# DCO bench time

The `dco` bench runs 46 transients a corner: every band at fine 0 and 2047, the held code of bands 0, 5, 10 and 15 at mid-scale at -40, 27 and 105 C, and two gain runs near 1.0 GHz. In the CI run on commit fe48e6c it took 24 to 28 minutes a corner, beside the other benches.

Each run was far longer than its measure needs. A band point ran for 3.5 ns plus 13.5 periods of the band before (code 0), or of its own band at code 0 (code 2047), and a held-code run for 3.5 ns plus 12.5 such periods. The measure reads rising edges 3 to 7 of `dco_clk`, and edge 7 comes at most about 1.1 ns (`dco_start`) plus 0.9 ns plus 6.3 periods after time zero.

## Changes

- In bands 0 and 1 a band point now ends at 2 ns plus 8.4 periods of the band before at the same code. The next band runs at most 15 % slower at the same code, so this leaves more than one period of margin. Band 0 takes a 1.3 ns guess at code 0 and its own code-0 period at code 2047.
- From band 2 on, a band point ends 3 % after the time at which edge 7 is expected. At code 0 that is the time in the band before, scaled by the change from the band before that, and at code 2047 the time in the band before, scaled by the change between the two bands at code 0. The change from band to band shrinks towards the slow bands, so the forecast errs late, by 0.2 to 2 % at tt, slow and fast.
- A held-code run ends at 2 ns plus 7.7 times the mean period of the band's two ends, since mid-scale runs no slower than that mean and another temperature moves it by a few percent.
- The gain runs end at 10.5 ns instead of 14 ns.
- Each measure is set to zero first and checked afterwards, and the deck stops with an error when an edge is missing, since a failed `meas` keeps its old value.

The time step of every run is the same as before, and a shorter end does not change the steps before it, so every waveform up to the new end is the same. Every figure that the deck and `benches/dco_post.py` print came out identical to the digits printed, at tt, slow and fast.

## Results

Runs `signoff sim signoff/igla.toml dco --corner CORNER`, schematic, on commit 1184ae2 (before) and 17b4863 (after), on a machine shared with other work. The time points and Newton iterations come from the same decks run again with `rusage all` at their end, two at a time, and measure the cost without the noise of the shared machine.

| figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| lowest frequency (MHz) | 360.757 | 360.757 | 545.504 | 545.504 |
| highest frequency (MHz) | 1526.49 | 1526.49 | 2234.70 | 2234.70 |
| smallest band overlap (%) | 57.0639 | 57.0639 | 63.9584 | 63.9584 |
| held-code drift (% of f) | 1.2888 | 1.2888 | 4.4731 | 4.4731 |
| K_DCO near 1.0 GHz (kHz per LSB) | 131.166 | 131.166 | 180.232 | 180.232 |
| transient time points | 52,667 | 25,455 | 55,913 | 26,480 |
| Newton iterations | 232,662 | 108,580 | 264,722 | 118,651 |
| CPU time (s) | 135 | 69 | 197 | 108 |
| wall time of the `signoff sim` run (min) | 2.8 | 1.4 | 3.5 | 2.0 |

At slow the figures were again identical (247.007 and 1066.96 MHz, 45.5115 % and 4.0172 %), and the CPU time went from 125 to 72 s. The bench now costs 45 to 47 % of its former Newton iterations. Scaled from the CI run, it should take 11 to 13 minutes a corner there, and its limit in `signoff/igla.toml` is 30 minutes.
