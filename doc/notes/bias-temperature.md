# Bias: current shaped against the ring's temperature drift

This design was withdrawn: the shaped bias oscillates under the DAC's load (see the note on the bias oscillation), and the tree is back on the constant-gm bias and the sizes that go with it. The figures below are those of the withdrawn version.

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

A second res_high_po resistor R2 (0.35 um wide, 36 um long, about 45 kohm) is placed across the M6 diode. The PMOS mirror still forces equal currents in both branches, but most of the current in the M6 branch now flows in R2, so the loop settles where the gate voltage of M6 over R2 carries it. That voltage falls about 0.5 mV/K, and the current falls with it, by 12 to 17 % from -40 C to 105 C in bench `bias`. The constant-gm part is kept, because it still sets the operating point of M7 and the start-up circuit is unchanged.

We chose the length of R2 in scratch runs of the bias alone (tt, 1.8 V, an LVT diode load). The current at -40, 27 and 105 C was:

| R2 length (um) | current (uA) | change, -40 to 105 C |
|---|---|---|
| none | 16.4 / 20.1 / 23.9 | +38 % |
| 100 | 13.4 / 12.5 / 11.8 | -12 % |
| 60 | 17.3 / 16.0 / 14.9 | -14 % |
| 40 | 22.1 / 20.4 / 18.7 | -15 % |
| 30 | 26.8 / 24.5 / 22.3 | -17 % |
| 20 | 35.5 / 31.9 / 28.5 | -20 % |

The slope that cancels the ring differs between corners, because the ring's own rise is more than twice as large at ss and 1.71 V as at ff and 1.89 V. A shorter R2 helps the slow corner and hurts the fast one. In scratch runs of the bias and DCO together (ring sizes close to the final ones, 30 fF on `dco_clk`) we compared R2 lengths of 30 to 40 um against the held-code drift of bands 0, 5, 10 and 15 at all three corners. A length of 36 um balanced the worst drift at slow (positive, band 0) against the worst at fast (negative, band 15), at 4.6 % and 4.5 % in those runs. The output mirror M5 is 1.375 times M3, so that the DCO receives about 28.5 uA at tt, which sets the range (see the note on the DCO range).

## Results

Bench `bias` (schematic), with `ibias` loaded by an LVT diode (W/L = 4/0.3) and 1 pF:

| process, supply | ibias at -40 / 27 / 105 C (uA) | change |
|---|---|---|
| tt, 1.8 V | 30.3 / 28.5 / 26.8 | -12 % |
| ss, 1.71 V | 26.1 / 23.5 / 22.5 | -14 % |
| ff, 1.89 V | 37.0 / 33.7 / 30.9 | -17 % |

The held-code drift comes from bench `dco` (schematic) at each corner's process and supply:

| corner (process, supply) | band 0 | band 5 | band 10 | band 15 | worst |
|---|---|---|---|---|---|
| tt, 1.8 V | 1.40 | 0.95 | 0.34 | 0.27 | 1.40 |
| slow (ss, 1.71 V) | 4.22 | 3.81 | 3.38 | 3.00 | 4.22 |
| fast (ff, 1.89 V) | 3.58 | 3.85 | 4.37 | 4.67 | 4.67 |

## Open point

The drift is 1.4 % at tt but 4.2 % at slow and 4.7 % at fast. The remaining spread is the ring's own temperature coefficient, which moves with process and supply, so a single bias slope cannot cancel it everywhere. A further step would need a ring whose delay is less sensitive to the switch threshold, or a bias slope that follows the process corner.
