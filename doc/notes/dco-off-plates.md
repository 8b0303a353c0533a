# DCO band bank: off plates held while the ring is stopped

## Cause

An off unit of the band bank is a MIM capacitor whose bottom plate sees only the drain of its open band switch. The plate therefore follows its ring node almost rail to rail, and nothing sets its DC level. While the ring is stopped the plate leaks to VSS. When the node then falls from VDDA at the first swing, the plate is pushed to about -0.7 V and the switch's drain junction clamps it. From then on the plate's lowest point sits a few hundred mV below VSS and climbs by about 100 mV a decade of time, since only the junction's forward current moves its charge. The junction capacitance of the off units falls as the plate rises, so the ring speeds up for as long as it runs. The same happens to the node that rests low (n2), whose plates are pushed below VSS when the node is pulled down at the wake.

## The hold

A stopped ring rests with n1 and n3 at VDDA and n2 at VSS. Each bank presets its off plates to its own node's resting level while `run` is low, so the plate starts every run at the top or the bottom of its swing and is never pumped past a rail. No device is added on the ring node, and nothing conducts while the ring runs except junction and channel leakage.

- Preset high: for each band, two minimum PMOS in series from VDDA to the plate. The plate-side device is gated by `preset_high_b`, and the device at VDDA by the band switch's own gate, so an on unit draws no current through the pair.
- Preset low: the band switch itself, whose gate is now `band` or not `preset_low_b`, made by a kit `inv_1` and `nand2_1` on VDDA for each band. The plate of an off unit is then tied to VSS while its node rests at VSS, so no current flows. `preset_low_b` drives the nand input next to its output. With an `or2b_1` in its place the switch opened only after n2 had begun to rise, and the plates of that bank started 0.14 V (tt) and 0.25 V (slow) below VSS. Now they start 0.02 to 0.06 V below VSS, which is the switch's own charge and feedthrough as it opens (scratch deck, tt and slow, before the DAC took its segment lines).

| port | bank on n1 and n3 | bank on n2 |
|---|---|---|
| `preset_high_b` | `run` | VDDA |
| `preset_low_b` | VDDA | `run` |

The PMOS pairs are present in every bank, so all three nodes carry the same load. They are one pair for each band rather than for each unit, at minimum size, because only the plate-side drain loads an off plate. The band lines now drive `inv_1` inputs instead of the switch gates. Like `run`, the gates of the hold are on VDDA and take VDD-level inputs, which is safe while the two supplies are equal.

The sequencer changes the band only with the DCO stopped, so a unit never turns off while the ring runs.

## Results

All figures are from the schematic.

Added load on an off plate, from the charge drawn by one bank at band 0 (15 units off) over a full node swing with the plates at their held level, with and without the preset devices (scratch deck of the bank alone):

| | tt | slow | fast |
|---|---|---|---|
| bank at band 0 (fF) | 35.3 | 40.9 | 30.1 |
| added by the hold, per node (fF) | 0.83 | 0.91 | 0.75 |
| added per off unit (fF) | 0.055 | 0.061 | 0.050 |

The bank draws at most 0.65 nA from VDDA in an operating point at bands 0, 5 and 15, stopped or running, preset high or low (slow, the worst corner).

### Start drift

Bench `dco_start` (`signoff sim signoff/igla.toml dco_start --corner X`, with `--at band=0 --at code=1438` at slow and `--at band=8 --at code=1052` at fast) starts the DCO as the sequencer does, 320 ns after the bias, and fits the frequency of each 10 ns reference cycle over its edges. The table gives the largest departure from the 20th cycle, from the third cycle on (ppm), before and after the hold, both with the DAC's segment lines.

| corner, band and code | before | after | mirror gate `vb` over the run (uV) |
|---|---|---|---|
| tt, band 3, 1262 | 749 | 1000 | -386 |
| slow, band 0, 1438 | 1058 | 4143 | -1288 |
| fast, band 8, 1052 | 550 | 27 | -33 |

The hold removes the plate creep, but at tt and slow the bench still misses the 1e-4 target. The DAC's filtered mirror gate is still settling when the DCO starts, and it falls by 0.4 mV (tt) and 1.3 mV (slow) over the 20 cycles, which slows the ring by about 1,000 and 4,000 ppm. Without the hold, the creep of the plates sped the ring up against that slope, so the before column understates both effects.

To separate the two, the same deck was run with `vb` held by a source at its level just before the start (0.646383, 0.622389 and 0.666096 V). That is a diagnostic only and not a bench of the project.

| corner | before | after |
|---|---|---|
| tt | 1772 | 16 |
| slow | 3750 | 12 |
| fast | 537 | 59 |

With the mirror gate held, the hold keeps the frequency within 1e-4 of its steady value from the third cycle at every corner. The remaining scatter of a few tens of ppm is the resolution of the edges at 50 steps a cycle.

In a scratch copy of the deck with the plates probed (tt, band 3, before the DAC took its segment lines), the off plates of the n1 bank ran from -0.71 to +1.05 V in the first cycle and from -0.39 to +1.18 V in the 20th without the hold. With it they run from +0.16 to +1.73 V from the second cycle on, and those of the n2 bank from -0.02 to +1.58 V, the same to 1 mV in every later cycle.

A restart repeats the first run. In a scratch deck at slow with `vb` held (band 0, before the DAC took its segment lines), the DCO was stopped after 21 reference cycles for 20 ns, the shortest stop of the sequencer, and started again. With the hold, the second run's cycles matched the first run's within about 45 ppm from the third cycle. Without it, the second run took up the creep where the first had left it, 317 to 1264 ppm above the first run's last cycle.

### Band table

Bench `dco` (`signoff sim signoff/igla.toml dco --corner X`) before and after the hold, both with the DAC's segment lines:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lowest frequency (MHz) | 360.8 | 361.0 | 247.1 | 247.0 | 545.5 | 545.6 |
| highest frequency (MHz) | 1526.5 | 1531.0 | 1067.0 | 1068.8 | 2234.7 | 2240.4 |
| smallest band overlap (%) | 57.1 | 58.7 | 45.5 | 47.9 | 64.0 | 65.4 |
| smallest acquisition window overlap (%) | 26.7 | 29.4 | 7.3 | 11.0 | 38.8 | 41.1 |
| smallest fine span (% of centre) | 26.7 | 27.1 | 23.0 | 23.5 | 28.9 | 29.2 |
| largest tracking LSB (ppm of f) | 180.3 | 179.8 | 155.0 | 155.2 | 202.9 | 202.8 |
| held-code drift, -40 to 105 C (% of f) | 1.29 | 1.02 | 4.02 | 3.82 | 4.47 | 4.47 |
| bench CPU time (s) | 63 | 66 | 62 | 73 | 81 | 94 |

The `dco` bench reads periods 3 to 7 after each start, when the plates without the hold were still clamped low and their junctions at their largest. With the hold the plates sit higher, which more than offsets the added load, so the top at slow rises from 1067.0 to 1068.8 MHz. The acquisition windows of bands 0 and 1 at slow now overlap by 11.0 % instead of 7.3 %, and the held-code drift at slow is now within 4 %. The drift at fast stays at 4.47 %, above the row, as before the hold.
