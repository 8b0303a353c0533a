# Divider: pulse stretch missed its setup at the slow corner

The pulse-stretch flop in `div_ext` first sampled `mod_last` on the falling edge of `fo1`, one input period after the rising edge that moves the modulus chain. The intent was to lengthen the high time of `div_clk` by exactly one input period.

In the `div` bench at the slow corner, N = 6 and 1.5 GHz gave a duty of 84 % instead of 50 %. The same case read 50 % at the typical and fast corners. At the slow corner the path from the rising edge of `fo1` through cell 2, the output mux and the setup of the kit flop is longer than one 667 ps input period. The flop therefore caught the old value and added one more `fo1` period to the pulse.

We now clock the stretch flop on the rising edge of `fo1`, so it sees `mod_last` one whole `fo1` period late. That leaves two input periods of setup. Hold is safe because `mod_last` moves at least five gate delays after the edge. In the cycle model the high time now lies between 50 % and 71 % for every N from 4 to 15, and the bench reads 51.8 % to 67.0 % for N = 6, 8 and 10 at every corner. The bench also prints the largest duty (`div_duty_max_pct`) so that a timing slip of this kind shows up as a figure.
