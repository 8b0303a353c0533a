# TDC: wide first step behind the ring mux

## What was seen

With a mux of two stacked tristate inverters, the first threshold spacing of the line was 32 ps against 25.7 ps for the others at tt (scratch deck on the schematic cells), and the mux took 65 to 80 ps.

## Cause

Both tristate stacks hang on t0, so t0 carries two sets of drain junctions and its fall time was 40 to 50 ps instead of 18 ps. A slow t0 edge lengthens the delay of the first line stage. Making the stacks wider loaded `div_clk` and t8 and did not help.

## Fix

`tdc_mux` is now an input buffer (1/2 then 5/10 um), two transmission gates (3/6 um) into one node and a single inverter of line size with an LVT pull-down driving t0. The buffer gives t0 a line-like edge whatever drives `div_clk`, and t8 sees one transmission gate and a `nand2_2`, close to the load of the other taps. The first and last spacings came within 3 % of the others at tt.
