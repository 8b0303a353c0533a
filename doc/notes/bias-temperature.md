# Bias: current shaped against the ring's temperature drift

A loop that locked cold lost its fine range on warming, because held codes moved 35.6 % from -40 C to 105 C at tt (see the note on DCO temperature drift). Two effects added up:

- the constant-gm current rose from 16.3 to 23.9 uA, since a constant-gm reference holds gm and the mobility falls as the die heats;
- the ring itself runs faster when hot at a fixed current.

We measured the second effect in scratch runs of the DCO alone with an ideal 23 uA into `ibias` (schematic, first ring sizing, band 0 and band 15 at fine 1024, 30 fF on `dco_clk`). The frequency rose from -40 C to 105 C by:

| process and supply | band 0 | band 15 |
|---|---|---|
| ss, 1.71 V | +11.6 % | +12.2 % |
| tt, 1.71 V | +11.2 % | +11.5 % |
| tt, 1.89 V | +8.4 % | +8.2 % |
| ff, 1.89 V | +4.7 % | +5.1 % |

The frequency goes roughly as the control current to a power of 0.5 to 0.65, so the bias current has to fall by 15 to 20 % over the range to cancel a rise of about 10 %.

## Fix

A second res_high_po resistor R2 (0.35 um wide, 36 um long, about 45 kohm) is placed across the M6 diode. The core then has no operating point of its own, and the start-up stays in the loop (see the note on the bias compensation). The loop holds `ngate` at the gate voltage of M11 at the current of the pull-up M10, and the current is that voltage over R2 plus the current of M6, about 6 uA at tt. The gate voltage falls about 0.5 mV/K, and the current falls with it, by about 15 % from -40 C to 105 C in bench `bias`. M7 and R1 still carry part of the current in the `pgate` branch, but they barely move it: R1 at 2 um instead of 4 um raised the current by 1 % in a scratch operating point. The output mirror M5 is 1.375 times M3, so that the DCO receives about 28.5 uA at tt, which sets the range (see the note on the DCO range).

We chose the length of R2 in scratch runs of the bias alone (tt, 1.8 V, an LVT diode load). The current at -40, 27 and 105 C was:

| R2 length (um) | current (uA) | change, -40 to 105 C |
|---|---|---|
| none | 16.4 / 20.1 / 23.9 | +38 % |
| 100 | 13.4 / 12.5 / 11.8 | -12 % |
| 60 | 17.3 / 16.0 / 14.9 | -14 % |
| 40 | 22.1 / 20.4 / 18.7 | -15 % |
| 30 | 26.8 / 24.5 / 22.3 | -17 % |
| 20 | 35.5 / 31.9 / 28.5 | -20 % |

The slope that cancels the ring differs between corners, because the ring's own rise is more than twice as large at ss and 1.71 V as at ff and 1.89 V. A shorter R2 helps the slow corner and hurts the fast one. In scratch runs of the bias and DCO together (ring sizes close to the final ones, 30 fF on `dco_clk`) we compared R2 lengths of 30 to 40 um against the held-code drift of bands 0, 5, 10 and 15 at all three corners. A length of 36 um balanced the worst drift at slow (positive, band 0) against the worst at fast (negative, band 15), at 4.6 % and 4.5 % in those runs.

## Results

Bench `bias` (schematic), with `ibias` loaded by an LVT diode (W/L = 4/0.3) and 1 pF, runs `build/final/bias_tt`, `bias_slow` and `bias_fast`:

| process, supply | ibias at -40 / 27 / 105 C (uA) | change |
|---|---|---|
| tt, 1.8 V | 31.3 / 29.1 / 27.0 | -14.9 % |
| ss, 1.71 V | 27.2 / 25.1 / 23.2 | -15.9 % |
| ff, 1.89 V | 36.8 / 34.2 / 31.6 | -15.1 % |

The first version of this note gave -12 %, -14 % and -17 %. Those runs averaged a current that was swinging at 59 MHz (see the note on the bias oscillation), as did the scratch runs in the table of R2 lengths above, which is kept as the record of that choice. The operating point of the compensated cell is the one in this table.

The held-code drift comes from bench `dco` (schematic) at each corner's process and supply:

| corner (process, supply) | band 0 | band 5 | band 10 | band 15 | worst |
|---|---|---|---|---|---|
| tt, 1.8 V | 1.40 | 0.95 | 0.34 | 0.27 | 1.40 |
| slow (ss, 1.71 V) | 4.22 | 3.81 | 3.38 | 3.00 | 4.22 |
| fast (ff, 1.89 V) | 3.58 | 3.85 | 4.37 | 4.67 | 4.67 |

## Second attempt at the corner spread

The drift at slow is positive (every band faster when hot) and at fast negative, so the bias current would have to fall more steeply at slow than at fast. From the drifts above and the ring's own rise, the DCO follows the bias current to a power of about 0.5 at slow and 0.6 at fast. Bringing both corners to 3.5 % would need a current change of about -17 % or steeper at slow and -13 % or shallower at fast, a spread of about 4 points between the corners. The cell as built gives -15.9 % and -15.1 %.

We looked for a bias knob that moves this spread in scratch operating points of a copy of the cell (LVT diode load, -40, 27 and 105 C at each corner's process and supply). Each line changes one device from the cell as built:

| change | ibias at 27 C, tt (uA) | change -40 to 105 C, tt / slow / fast (%) | slow minus fast (points) |
|---|---|---|---|
| none | 29.1 | -15.0 / -15.7 / -15.3 | -0.4 |
| R2 30 um | 32.9 | -16.2 / -17.1 / -16.4 | -0.7 |
| R2 44 um | 25.6 | -13.9 / -14.5 / -14.4 | -0.1 |
| R1 2 um | 29.4 | -14.3 / -15.0 / -14.7 | -0.3 |
| M11 0.5 um wide | 37.6 | -14.4 / -15.5 / -14.4 | -1.1 |
| M11 2 um wide | 22.4 | -17.3 / -18.3 / -17.3 | -1.0 |
| M6 2 um wide | 24.6 | -15.5 / -16.2 / -15.7 | -0.5 |
| M6 8 um wide | 36.8 | -19.4 / -20.0 / -19.9 | -0.1 |
| M10 1 um wide | 38.8 | -9.1 / -7.8 / -10.8 | +3.0 |
| M10 stacked twice, M11 0.5 um wide | 27.6 | -17.3 / -18.2 / -17.4 | -0.8 |

The slope follows R2, M6, M11 and the pull-up together, but no change moves the spread between slow and fast by more than about 1 point in the direction needed. A stronger pull-up moves it 3 points the wrong way. The current is a gate voltage over a resistor at every corner, so its slope hardly depends on process or supply, where the ring's own rise does. We kept R2 at 36 um and the ring as it was, and the drift row stays open at slow and fast. The DCO runs of this attempt are those of the design as built (see the note on DCO drift with temperature).

## Open point

The drift is 1.4 % at tt but 4.2 % at slow and 4.7 % at fast. The remaining spread is the ring's own temperature coefficient, which moves with process and supply, so a single bias slope cannot cancel it everywhere. A further step would need a ring whose delay is less sensitive to the switch threshold, or a bias slope that follows the process corner.
