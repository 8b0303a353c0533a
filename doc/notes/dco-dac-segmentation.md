# DCO DAC segmentation

The fine DAC of the DCO is now built from one finger device repeated 2048 times in the array, so that every weight is a count of equal fingers. It replaces the binary DAC whose carries stepped by 1.33 to 1.39 tracking LSB nominally and by down to -6.4 LSB under mismatch (see the note on the DAC carries). The cell keeps its ports, its base current and its control diodes, so the current at fine code 0 is unchanged.

## Architecture

A unit is eight fingers, and the 11-bit code splits as follows:

- `fine[10:4]` drives 127 equal segments of two units through a thermometer decoder;
- `fine3` drives one binary unit;
- `fine[2:0]` drives one unit split eight ways, through a 3-to-7 thermometer decoder, so that every tracking step switches in one more finger; the eighth finger is always dumped.

Full scale is 2047 fingers. Every carry of the acquisition code switches in either one segment against the `fine3` unit and seven fingers (a segment carry, codes 16p+15 to 16p+16) or the `fine3` unit against seven fingers. No carry ever compares a large binary weight with all the weights below it.

The segment decoder splits `fine[10:4]` into 16 rows (`fine[10:7]`) and 8 columns (`fine[6:4]`). Segment j = 8r + c is on when `row(r+1)` or (`row(r)` and `col(c+1)`), where a line k is high when its field is at least k. Each segment has one `a21o_1` (an `or2_1` in row 0, an `and2_1` in row 15, a plain row line in column 7). The decoders are kit cells on VDDA, like the enable logic, because the cell has no VDD port. Every switched segment, unit and finger has its own NMOS switch to `vp` and a PMOS dump to VDDA driven by the same line, so an off element keeps sinking current and settles at once when it is switched back.

The fingers are biased from their own diode (`vu`), not from the `ibias` diode. `MREF`, one finger of the `ibias` diode (`ibias` / 4), feeds a 1:1 PMOS mirror into `MUD`, a diode of 294 fingers. Full scale is therefore 2047 / 294 of `ibias` / 4, about 1.74 `ibias`. The extra branch draws about 2 x `ibias` / 4 from VDDA.

| device | size (um) | count | reason |
|---|---|---|---|
| finger (`MSEG`, `MUNIT3`, `MFING`, `MUD`) | nfet_01v8, 0.42 / 16 | 2032 + 8 + 8 + 294 | matching, see below |
| segment switch `MSW` | nfet_01v8, 0.42 / 0.15 | 2 per segment | one minimum device per unit |
| dump `MDUMP` | pfet_01v8, 0.42 / 0.15 | 1 per element | pulls an off drain to VDDA |
| `MREF` | nfet_01v8_lvt, 4 / 1 | 1 | one finger of the `ibias` diode |
| `MPR`, `MPS` | pfet_01v8, 3 / 1 | 1 each | 1:1 copy into `MUD` |

The schematic is written by `xschem/dco_dac.py`, since it repeats one cell 127 times.

## Sizing

A finger carries about 16.6 nA at tt (34 uA of full scale over 2047 fingers at 20 uA of `ibias`). Strong inversion at that current would need a W/L near 0.003, which is more than 100 um of length at minimum width, so the fingers run in moderate inversion and matching is bought with area and with the thermometer coding instead.

- We use the regular nfet_01v8, whose threshold mismatch coefficient in the kit is 3.36 mV um against 5.46 mV um for the LVT device.
- In a scratch deck of 150 fingers of 0.42 / 16 um mirrored from one diode (tt_mm, 16.6 nA) the current spread was 3.9 % (1 sigma), against 9.7 % for 0.42 / 8 um and about 6 % for the old 0.42 / 4.6 um LVT unit at that current. The binned 0.42 / 20 um size would match slightly better but fails the model check at slow (see the note on the finger length).
- With independent fingers, a tracking step then spreads by about 0.04 LSB, a `fine3` carry by sqrt(15) x 0.04 = 0.15 LSB and a segment carry by sqrt(31) x 0.04 = 0.22 LSB. The rows (tracking steps within 1 ± 0.25 LSB, other carries between 0 and 2) are then 6 and 4.5 sigma away.

A thermometer-coded tracking field is needed even at this size. With binary tracking bits the step 3 to 4 swaps four fingers for three and spreads by sqrt(7) x 0.04 = 0.1 LSB, which leaves only 2.4 sigma to the tracking limit.

The fingers hold about 15700 um2 of gate, against 520 um2 for the binary DAC, all on `vu`.

## DAC bench

The `dac` bench (`benches/dac.sp`) holds the DAC in the ring that it loads, with the ring stopped (`dco_start` low) and `ibias` from the `bias` cell. A fourth `dco_stage` with its input low sources its PMOS tail current into a kit NMOS diode, which keeps the tail in saturation, and its supply current is the figure. Two DC sweeps of an index step the codes, first every segment carry, then the tracking codes and the `fine3` carry of acquisition codes 0, 128 and 254, plus code 2047. The `fine3` carries all compare the same unit with the same seven fingers, so three of them stand for all 128. A step is given over the local mean step, the slope of the tail current over the 128 codes around it, so that the smooth bow of the tail current (about 12 % from code 0 to 2047) is not read as a carry error.

| figure | definition |
|---|---|
| `carry_tracking_min_lsb`, `carry_tracking_max_lsb` | extreme step 8a+t to 8a+t+1, t = 0 to 6, at a = 0, 128, 254 |
| `carry_other_min_lsb`, `carry_other_max_lsb` | extreme carry 8a+7 to 8a+8, every odd a and a = 0, 128, 254 |
| `..._code` | the code where that step starts |
| `lsb_mean_na` | tail current span over 2047 |
| `i_tail_code0_ua`, `i_tail_code2047_ua` | tail current at fine 0 and 2047 |

The tail current is 6.5 times the control current in `vp`. A missing, repeated or garbled point, a code in both sweeps or a current that is not positive stops the post script.

## Results

All figures come from the schematic. Nominal runs are `signoff sim --samples 0 signoff/igla.toml dac --corner CORNER`, and the mismatch run is `signoff sim -j 2 signoff/igla.toml dac --corner tt --samples 10`.

| figure | binary DAC, tt | tt | slow | 10 samples, tt |
|---|---|---|---|---|
| tracking step, smallest (LSB) | 0.93 | 0.994 | 0.967 | 0.910 |
| tracking step, largest (LSB) | 1.02 | 1.002 | 0.997 | 1.087 |
| other carry, smallest (LSB) | 1.32 | 0.997 | 1.013 | 0.288 |
| other carry, largest (LSB) | 1.36 | 1.004 | 1.048 | 1.754 |
| tail current at fine 0 (uA) | 240.6 | 240.6 | 242.7 | 227.4 to 253.0 |
| tail current at fine 2047 (uA) | 426.3 | 425.6 | 416.3 | 393.3 to 443.1 |

The binary DAC's column is the same bench on the old cell with every acquisition carry stepped. The worst of each sample is:

| sample | tracking min | tracking max | other min | other max |
|---|---|---|---|---|
| 1 | 0.984 | 1.073 | 0.288 | 1.028 |
| 2 | 0.964 | 1.059 | 0.519 | 1.325 |
| 3 | 0.993 | 1.061 | 0.527 | 1.309 |
| 4 | 0.941 | 1.036 | 0.612 | 1.448 |
| 5 | 0.970 | 1.069 | 0.708 | 1.445 |
| 6 | 0.951 | 1.066 | 0.754 | 1.648 |
| 7 | 0.910 | 1.000 | 0.917 | 1.754 |
| 8 | 0.921 | 1.054 | 0.858 | 1.673 |
| 9 | 0.931 | 1.087 | 0.699 | 1.437 |
| 10 | 0.937 | 1.025 | 0.640 | 1.456 |

The DCO range holds. A scratch copy of the `dco` deck at tt (schematic, `signoff sim` on a configuration of its own) ran bands 0 and 15 at fine 0 and 2047 with the segmented DAC.

| band | fine 0 (MHz) | fine 2047 (MHz) | before, `dco` bench (MHz) |
|---|---|---|---|
| 0 | 1142.5 | 1508.7 | 1142 / 1509 |
| 15 | 396.9 | 604.4 | 397 / 605 |

A nominal run takes about 2.7 minutes of CPU at tt and slow, and a mismatch sample about 3.3 minutes (33 CPU-minutes for the ten, 17 minutes on two cores).

## Planted fault

`tests/faults/dac_finger_weight.patch` draws the seven switched tracking fingers with the weight of a whole unit, as if copied from the `fine3` unit. In the `dac` bench at tt (nominal devices, schematic) every tracking step then reads 7.9 to 8.0 LSB and every acquisition carry -48.0 to -47.6 LSB, against rows of 1 ± 0.25 and 0 to 2. The GAIN counts at fine 1/8 and 7/8 of scale see no change, because those codes have no tracking bit set, so the loop computes its gain from the true acquisition slope while every tracking step is eight times larger. The loop gain in lock then rises about eightfold, which we expect to move the model's bandwidth row once that row is built. The fault test applies the patch to a copy and checks the recorded bench result.

## Open points

- `vu` carries far more gate than the old `vb` and is pulled to VSS in standby. We have not simulated its settling after `dco_en` rises. A hand estimate (60 to 130 pF on `vu`, about 100 uS from the unit diode at 5 uA) gives a time constant near 1 us, against about 10 ns for the old `vb`, which would exceed the 32-cycle BIAS wait and eat into the relock budget. Holding `vu` through standby or a larger reference current would be needed.
- The DAC now holds about 1600 transistors, three quarters of them in the decoder cells, against about 170 before, which slows every transient bench that contains the DCO. In a scratch copy of the `dco` deck at tt that runs only bands 0 and 15 at fine 0 and 2047 (schematic), the four frequency runs took 9.7 CPU-minutes, about 2.4 a run against about 35 s a run in the whole `dco` bench before, so the `dco` and `loop` benches would slow about fourfold. Driving the segments from the logic as a thermometer code would remove most of these transistors, at the cost of 134 code ports.
- The segment lines pass through one more gate than the `fine3` and tracking lines, so a segment carry switches in two steps about one gate delay apart. The period bench must show whether that glitch matters.
- At fast (-40 C) every sweep point of the `dac` bench needs gmin stepping (also with 200 Newton steps allowed, which was tried) and takes about 6 s. The nominal fast run was stopped after 59 of its 280 points (about 6 CPU-minutes), so there is no fast figure yet. The full run would take about 27 minutes.
