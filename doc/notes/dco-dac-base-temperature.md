# Steered DAC: base current on the finger gate drifted with temperature

The first steered DAC drew its base current from `MBASE`, an nfet_01v8 of 4/2 um on the filtered finger gate `vb`, so that the base would add little gate area there. With it, bench `dco` at tt (schematic, scratch state before commit f81e820) gave a held-code drift of 8.40 % from -40 to 105 C, against 1.29 % with the old DAC.

## Cause

The base is more than half of the control current. A 2 um device and the 14 um fingers whose diode sets `vb` have different thresholds and temperature slopes, so the base's share of the current moved with temperature, and the bias's shaping no longer cancelled the ring's own rise.

## Fix

`MBASE` is again an LVT device matched to the `ibias` diode `MD` (3.7/1 um, now 32 devices), on its own gate `vbase` with its own filter (5 MOhm of res_xhigh_po and a 1.8 pF MIM, corner near 10 kHz) and its own fast-charge switch. The base then keeps its ratio to `ibias`. The same bench gave 2.97 % once the base was moved, and 1.35 % once the copy into the finger diode was also made to fall with temperature like the old units (see the note on the steered DAC).
