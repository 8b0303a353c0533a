# Loop bench: DCO start frequency depends on the bias wait

The transistor runs of the loop bench now load their registers at the reset release instead of writing them over the bus. With the shortest bias wait that the RTL allows (BIAS_WAIT = 1, BIAS for one cycle), the DCO started on reference edge 39 of the deck, 36 reference cycles after `bias_en` rose instead of 52. The first transistor run at tt (schematic, block parameters of the same corner) then measured the DCO 12245 ppm fast at fine 1097, where the run with 52 cycles had measured it 936 ppm slow at fine 1102. The trim put the check's start code at 1013, 84 codes below the lock code of the block characterisation, and the check's step response no longer followed the model (`model_error_pct` 47.5 against 5.9).

## Cause

The DCO's frequency at a held code still moves between 360 and 520 ns after `bias_en` rises. A run of the same deck with the DCO held off showed the DAC's mirror gate `vb` within 0.16 mV of its final value at 360 ns and within 4 µV at 520 ns, and `vb_diode` and `ibias` settled by about 200 ns, which is too small to account for a change of more than 1 %. The node that is still moving was not found. The block characterisation starts every DCO run from an operating point with the bias on, so it does not see this.

## Fix

The bench keeps the DCO start where it was. BIAS_WAIT is loaded as 17, which gives the 52 cycles from `bias_en` to the start request that the bus writes gave, and the DCO starts on reference edge 55 as before. The reference cycles before the start are cheap (about 0.4 CPU-seconds each at tt, with the time step up to 0.5 ns), so the shorter wait would have saved only about 13 CPU-seconds for the first run and the check together.

In the IP the DCO starts for TRACK only after SEARCH and GAIN, several microseconds after `bias_en`, so the loop itself is not exposed to this. A start from WAKE after 32 cycles of BIAS is, and the wake bench should measure the start frequency against the bias wait.
