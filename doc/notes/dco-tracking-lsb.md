# DCO tracking LSB above 1.5e-4 of f

The tracking LSB misses its target of 1.5e-4 of f. In the `dco` bench at tt (schematic), the gain at 1.02 GHz (band 3, fine 1019) is 162 kHz a tracking step, or 159 ppm of f. The average step over a band's span grows from 135 ppm in band 0 to 203 ppm in band 15.

## Cause

The target leaves little room. With a linear DAC, the fine span must lie between 1.29 and 1.31 times the band's bottom frequency to meet both the 25 % span and the 1.5e-4 LSB, and that holds only if the ring's frequency is proportional to its control current. Our ring is not. Its frequency goes roughly as the control current to a power of 0.5 in band 0 and 0.75 in band 15, because the switches and tail drains take a larger share of the delay where the node capacitance is small. A DAC sized for a 27 % span in band 0 therefore gives about 40 % in band 15, and the LSB grows with it.

## Status

We sized the DAC so that band 0, the worst band for span, keeps 27.6 % at tt. The fine span is then comfortable and the acquisition windows of adjacent bands overlap by at least 41 %, but the average tracking LSB is 135 to 203 ppm. The loop gain must be designed from the measured gain, not from the target. Two ways out are open:

- scale the DAC full scale with the band, so that the relative span is equal in every band;
- make the ring closer to proportional in the fast bands, with more starving and a larger fixed load at a higher current.
