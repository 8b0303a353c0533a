# Steered DAC: dump servo starved at start

The first dump servo had an NMOS LVT input pair (4/4 um, later 2/4 um) at the common mode of `vp`, about 0.59 V, and an NMOS tail. In a scratch run of the bias and DAC at tt (schematic), `vd` stayed near 0 V for about 500 ns after `dco_en` and reached `vp` only after 1.1 us. The servo's output fell at about 2.5 V/us, whatever the tail current or compensation capacitor.

## Cause

At a 0.59 V gate the pair left its tail about 0.1 to 0.2 V, so the tail, first a finger device and then an LVT copy of `ibias`, sat in its linear region and carried a fraction of its current. The slew into the Miller capacitor was then far below the design value.

## Fix

The pair is PMOS (4/4 um, NMOS mirror load), with its tail a copy of `ibias` from the gate of `MPR`. A PMOS pair at 0.59 V leaves its tail about 0.4 V. The same run then found `vd` within 10 mV of `vp` 450 ns after `dco_en`.

Also in the first sizing, the PMOS diode `MPR` of the `ibias` copy was 2/1 um and took 1.6 V of gate at 28.5 uA, which left `MREF` at 0.17 V of drain and no longer a current source. It is 4/1 um, four devices.
