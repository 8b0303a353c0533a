# Blocks bench: TDC sweep off centre

The first phase sweep of the `blocks` bench at tt read phases from -79 to +182 ps where -130 to +130 ps was meant, so bit 7 was never set and its threshold could not be placed. The same run, at the default tolerances, had `tdc_q2` change three times.

## Cause

- The `div_clk` source edge was placed by its start, while the reference edge of the sweep is placed by its middle. Half of the 100 ps source edge shifted every cycle by 50 ps against the skew measured in the ring run.
- The default `reltol` and `trtol` leave a few picoseconds of numerical timing error at the sampling stages (the tdc bench met the same).

## Fix

- Each `div_clk` edge is now centred on its phase, and the sweep covers -5 to +5 steps about zero phase error at the TDC pins.
- The sweep runs at `reltol=1e-4` and `trtol=1`, as the tdc bench does. Every bit then changes once over the sweep.
