# Noise bench: lock codes that no longer reached 600 MHz

## What was seen

`signoff sim signoff/igla.toml dac_noise --corner tt` on commit 1184ae2 finished N = 10 and then stopped at N = 6 with "band 12 fine 1152 runs at 539.4 MHz, not near 600 MHz".

## Cause

The bench took its defaults from the first noise trial: the trial parameters of `tests/cases/noise_params_tt.json` and the lock codes 3, 888 and 12, 1152. The DCO has changed since that trial (shaped bias, filtered DAC gate, twice the current in the control diodes), and band 12 no longer reaches 600 MHz at fine 1152. The model bench was not affected, because it passes the lock codes that its own runs reached.

## Fix

The defaults are now the committed parameters of tt (`tests/cases/params_tt.json`) with the lock codes 3, 1097 and 10, 1144. The first is the lock code of the block characterisation at tt. The second was read off the committed band table for 600 MHz, in the band whose code lies nearest mid-scale, as the sequencer keeps it. The free runs at these codes ran at 1015.2 and 611.5 MHz, inside the bench's 5 % tolerance. Both read 1.5 to 2 % fast, because the free run measures the cycles just after the start, when the period is still short (see "Block characterisation").
