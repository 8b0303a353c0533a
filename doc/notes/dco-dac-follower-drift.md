# Steered DAC: LVT follower raised the held-code drift

The first active finger diode had an LVT follower (10/0.5 um, 8 devices) driving the finger gates. Its gate, `MUD`'s drain, sat about 0.66 V above the gates, at 1.44 V, while the fingers' drains sit near `vp` (0.54 to 0.64 V). Bench `dco` (schematic, commit 94c127c) then gave a held-code drift of 1.59, 4.92 and 4.09 % at tt, slow and fast, against 1.29, 4.02 and 4.47 % with the old DAC, and the model bench at slow lost lock in its hot warm-up case (`warmup_hot_high`, fine code at its end).

## Cause

The full scale is the finger diode's current scaled by the finger count only while `MUD` and the fingers see similar drain voltages. With 0.8 V between them, the ratio moved with temperature, and the full scale fell 13 % from -40 to 105 C at tt (scratch operating points) instead of the 15 % that the bias's shaping was tuned to.

## Fix

The follower is a native nfet_03v3_nvt of the same size, whose gate sits slightly below its source. `MUD`'s drain is then 0.51 to 0.78 V over temperature at tt, the full scale falls about 14 %, and bench `dco` (commit 0c7acc9) gives 1.45, 4.23 and 4.14 %. The finger diode took 156 fingers instead of 149 to keep the full scale. An LVT cascode under `MUD` was tried first, with its gate on `vb_diode` and then on the copy's PMOS gate, and left `MUD` in its linear region both times.
