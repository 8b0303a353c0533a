# Mirror gate pulled down by the filter resistor after the start

The first filtered mirror gate had the body of its `res_xhigh_po` string on VSS. In bench `dac_start` at tt (schematic, commit a2772a0) `vb` fell by 2.8 mV in the 470 ns after the DCO start, towards a level about 4 mV below `vb_diode`, and the frequency drift over reference cycles 1 to 19 after the start grew from 2757 ppm (unfiltered DAC) to 9412 ppm. The same run with `method=gear` gave the same fall, so the integration was not the cause.

## Cause

The 20 MΩ string has about 0.5 pF of its own capacitance to its body, spread over 3.5 mm. While `MFAST` is closed only the two ends of the string are held, and its middle charges through the string itself, with a time constant near 1 us. At the start after BIAS_WAIT the middle still lagged, and once `MFAST` opened it took its charge from `vb`.

## Fix

The body terminal of every segment is tied to `vb`, so the resistor must be drawn over a well that is connected to `vb`. The string's capacitance then moves with `vb` and takes no charge from it. With the fix (commit dbd64fb) `vb` is 519 ppm below its final value at the start, and the drift over cycles 1 to 19 is 2496 ppm.

The string now couples `vb_diode` to `vb` through its own capacitance, so the filter attenuates by 45 dB at 1 MHz instead of 65 dB, and by 36 dB instead of 38 dB at 100 kHz (bench `dac_current` with the body on each node). That is still far more than the bias noise needs, and the noise budget did not change.
