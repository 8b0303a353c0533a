# TDC: code bits that toggled near their threshold

## What was seen

The first `tdc` bench run at tt was rejected by the post script because `tdc_q1` changed three times over the phase sweep, and `tdc_q4`, `tdc_q5` and `tdc_q7` also toggled over 4 to 8 ps of phase. The toggles stayed when the samples were put in cycle order instead of measured phase, so the sweep itself was not the cause. The phase read from the waveforms also scattered by 1.8 ps rms about a straight line, against a source that steps exactly 2 ps a cycle.

## Cause

A sampling stage near balance turns a timing error of a fraction of a picosecond into a different decision. With the default `reltol` and `trtol`, ngspice places its time points loosely around the clock edge and the tap crossings, and that numerical error acts like a few picoseconds of jitter. The same loose points spoil the linear interpolation of the `ref_tdc` and `div_clk` edges.

## Fix

The sweep runs with `reltol=1e-4` and `trtol=1` (set in the `.control` block before the second transient). On a 42-cycle scratch sweep around one threshold, the bit then changed once, and the phase residual fell to 0.06 ps rms. The sweep takes about twice as long. The calibration run keeps the default tolerances, since it only averages the ring period.
