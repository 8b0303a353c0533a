# DCO fine DAC steps at the carries

The fine DAC has a large step error at its carries, and under mismatch the 11-bit code is not monotonic. We measured the DAC current from operating points of a scratch deck with the ring held and 20 uA into `ibias` (schematic, tt, 27 C). A step is given in tracking LSBs, the full-scale current over 2047.

| run | 7 to 8 | 255 to 256 | 1023 to 1024 |
|---|---|---|---|
| nominal | 1.39 | 1.36 | 1.33 |
| mismatch seed 1 | 0.81 | 1.58 | -4.55 |
| mismatch seed 2 | 1.59 | 3.63 | 3.01 |
| mismatch seed 3 | 2.09 | -1.55 | -1.31 |
| mismatch seed 4 | 1.08 | 1.65 | 4.85 |
| mismatch seed 5 | 1.49 | -3.90 | -3.04 |
| mismatch seed 6 | 1.23 | 1.54 | -6.40 |

The worst step is -6.4 tracking LSBs (seed 6, fine 1023 to 1024). The mismatch runs use the `tt_mm` models with six fixed seeds.

## Causes

- The nominal error comes from the tracking bits. A stack of N units in series gives about 5 % less than 1/N of a unit, because the stacked devices do not behave exactly as one device N times longer, so every carry into `fine3` is 0.39 LSB too large.
- The mismatch error comes from the unit size. A 0.42/4.6 um unit at about 130 nA runs near weak inversion, where its current spread is several percent, and the 128 units of `fine10` are compared against the 127 units below them at the mid-scale carry.

## Effect and fix

At the 8-bit level the carry step is the 11-bit step plus the seven tracking steps below it (about 6.6 LSBs), so the acquisition code stayed monotonic in all six draws, with the smallest margin near 0.2 LSB in seed 6. In TRACK a code that crosses a carry sees a local gain error of up to several steps.

Two changes are planned but not yet run:

- widen the tracking stacks by about 6 % (0.445 um), which trims the nominal carry error;
- make the unit about 16 times larger in area and bias it further into strong inversion, which should cut the mismatch spread by about four.

## Planted fault

`tests/faults/dac_bit7_weight.patch` draws `fine7` with 8 units instead of 16. With it applied, the model bench at tt (`signoff sim signoff/igla.toml model --corner tt`, schematic, commit 4442105 with the patch) stops in the block characterisation, because the frequency falls from fine 895 to fine 903 below the carry at 904. Every row of the model bench then has no value. At slow and fast the carries that the characterisation measures lie elsewhere, and that case was not run.
