# Bias: the temperature-shaped bias oscillates under the DAC's load

The bias with a res_high_po across its diode (see the note on the bias over temperature) met its own bench, but in the block characterisation its output current swung between 18 and 41 uA at about 59 MHz and never settled. That run has `ibias` loaded by the DCO's DAC with the DCO stopped, as in BIAS and WAKE. Runs at 0.1 ns steps and with the gear method gave the same swing, so it is an oscillation of the circuit and not of the integration.

## Cause

With R2 across M6 the core has no operating point without the start-up, so the start-up never turns off. The loop from `kick` through M13, the PMOS mirror, `ngate` and M11 back to `kick` regulates the current with 33.5 dB of gain and no phase margin. The DAC's load is not needed for the swing, which also appears with `dco_en` low. Bench `bias` averaged its current over 90 ns and so did not show it.

## Fix

A dominant pole with a zero on `kick` (a res_high_po in series with two MIM capacitors, one of them lifted by a VDDA copy of `bias_en` at the start). The loop has 74 to 85 degrees of phase margin at the corners, and `ibias` settles within 2 % in 82 to 171 ns under every DCO load. Bench `bias_start` checks it at every corner. The analysis and figures are in the note on the bias compensation.
