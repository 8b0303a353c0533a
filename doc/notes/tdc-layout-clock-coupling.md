# TDC layout: clock coupled into one output

## What was seen

In the first extraction of the drawn core (`signoff extract`, wiring capacitance only) every stage's `r_b` had 1.74 fF to its sampling clock and `s_b` only 0.56 fF.

## Cause

The gate tracks of a slice had the clock track first and `r_b` next to it, with `s_b` one track further. The rising clock edge then lifts `r_b` more than `s_b` just as the latch starts to regenerate, which acts as an offset at the input pair.

## Fix

The clock track now runs between `r_b` and `s_b`, and the track beyond `s_b` stays empty, so both outputs have the same neighbours, and each sees the same clock coupling. The window delay chain still couples unevenly, by up to 0.35 fF to one of its nodes, because the chain runs one way across the slice. The difference is the same in every stage, so it moves the TDC's centre rather than its linearity.
