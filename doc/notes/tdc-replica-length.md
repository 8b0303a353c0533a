# TDC: code 4 was not centred on zero phase

## What was seen

With a replica of the mux and four line stages ahead of the clock driver, the centre of code 4 sat near -110 ps at tt (`div_clk` lagging), and near -56 ps with two stages. These came from scratch sweeps on the schematic cells.

## Cause

The sampling instant is not the clock edge. The clock driver adds about one step into the load of four StrongARM tails, and the StrongARM integrates its input for another 30 to 50 ps after its clock crosses mid-rail. Together these are worth three to four line stages.

## Fix

`tdc_replica` keeps the copy of the mux path (input buffer, transmission gate, output inverter) and drops the line stages. The clock drivers and the decision time of the sampling stage take their place. The offset left at each corner is printed by the `tdc` bench as the centre of code 4 and is a static phase offset of the loop.
