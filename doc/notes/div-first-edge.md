# Divider: first output edge half a reference period off

## What was seen

The `div` bench (schematic, tt, slow and fast) gave the first rising edge of `div_clk` on the 5th rising edge of `dco_clk` for N = 8 and 10, and on the 3rd for N = 6. The count did not follow N. In the PLL the DCO starts on a reference edge, so at N = 10 the feedback clock started half a reference period away from the reference. There the TDC code is saturated and its sign cannot be trusted, and every later edge keeps that phase because the period is N.

## Cause

Reset cleared every flop. In the running chain the all-zero state lies a few input periods before an output edge, whatever N is. A cycle model of the chain (two flops per `div23`, the extension logic and the stretch flop) shows that no reset state of those seven flops with `div_clk` low gives a first edge on the N-th `dco_clk` edge for N = 10. The output is high for at least half of the period, and the state just after an output edge has the output high. Every state that gives the right first edge also has `fo1` or `fo2` high, so it clocks the next cell when reset opens the clock gates.

## Fix

- Reset now puts the chain one step before an output edge. `fo1` and `fo3` reset high, and `fo2` resets to the inverse of `div_n3`, through a new `fo_init` input on `div23`.
- Releasing `div_rst` with `fo1` high opens the clock gate of cell 2, which acts as the missing `fo1` edge. The chain then holds its state just after an output edge, and the next edge comes N input periods later.
- The output `buf_4` became an `and2_4`, enabled by a `dfrtn_1` that is set by the first falling edge of the internal output. This hides the pulse that starts at release, so `div_clk` stays low until the N-th edge.

The bench now reads first edges 6, 8 and 10 at all three corners, and `div_clk` stays below 4 mV before that edge. A sweep of N = 4 to 15 outside the bench (tt at 1.0 and 1.5 GHz, slow at 1.5 GHz) gave a first edge on the N-th `dco_clk` edge, a first period of N and a first pulse as long as the following ones. The new output gate adds 40 to 60 ps of latency, and the reset stack on `q1b` lowers the highest input frequency at N = 15 from 1.85 to 1.8 GHz at the slow corner.
