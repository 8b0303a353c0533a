# DCO fine span too narrow in the first sizing

The first sizing of the ring gave a fine span of only 9 % in band 0. In a scratch run at tt with an ideal 20 uA bias (schematic), band 0 ran at 829 MHz at fine 0 and 904 MHz at fine 2047, although the DAC raised the control current by 26 %.

## Cause

Each ring node carried a 54 fF fixed MIM capacitor, and the base current was 110 uA with stage tails at 5 times the control diodes. At about 750 uA a tail the tails left their saturation region for much of each edge, so the switches and the charge stored on the tail drains set the delay, and the control current barely reached the edge rate. Narrower switches made it worse (490 to 504 MHz), which confirmed that the ring was switch limited.

## Fix

We made the ring starved again:

- fixed capacitor cut to 3 x 3 um (about 20 fF a node);
- base current cut to 2 x ibias (40 uA), so the DAC full scale (about 34 uA) is comparable to it;
- stage tails at 6.5 times the control diodes to restore the speed;
- switches widened (PMOS 8 um, NMOS 4 um) so that they stay out of the way.

The same scratch run then gave 1141 to 1505 MHz in band 0 and 395 to 603 MHz in band 15. The span still grows from band 0 to band 15, because the fast bands are less current limited. The tracking LSB note covers what that costs.
