# Bias

## Design

The bias is a beta-multiplier reference on VDDA with a second resistor that makes its current fall with temperature. Two LVT NMOS devices (M6 and M7, W/L = 4/1, M7 four times wider) carry equal currents set by a PMOS mirror. A res_high_po resistor R1 (0.35 um wide, 4 um long, about 5 kohm) sits in the source of M7, and a second res_high_po resistor R2 (0.35 um wide, 36 um long) is placed across the M6 diode. Most of the M6 branch current flows in R2, so the current is set mainly by the gate voltage of M6 over R2, and it falls 12 to 17 % from -40 C to 105 C. That slope cancels most of the ring's own rise in frequency with temperature (see the note on the bias over temperature).

A third PMOS (M5, 1.375 times M3) copies the current into `ibias`, where the DCO terminates it in its own LVT diode. The PMOS mirror uses LVT devices with L = 2 um. The LVT threshold leaves headroom for M7 at 1.71 V, and the long channel keeps the output copy close to its ratio although its drain sits about 0.5 V lower than the diode side.

| port | direction | level | function |
|---|---|---|---|
| `bias_en` | in | VDD logic | 1 runs the reference, 0 turns it off |
| `ibias` | out | analog | 28.5 uA at tt and 27 C, sourced from VDDA into the DCO diode |
| `VDDA` | supply | 1.8 V | analog supply |
| `VSS` | supply | 0 V | ground |

## Enable and start-up

An inverter on VDDA makes `bias_en_b`. With `bias_en` low, M8 pulls `pgate` to VDDA and M9 pulls `ngate` to VSS, so every branch is off and `ibias` carries no current. The start-up node `kick` is held low by M12 in that state, so the start-up draws nothing either.

When `bias_en` rises, the weak pull-up M10 (W/L = 0.42/8) raises `kick`, and M13 pulls `pgate` down until current flows in the core. Once `ngate` rises, M11 pulls `kick` back to ground and M13 turns off. The pull-up keeps drawing about 1 uA while the bias runs, which is the difference between the VDDA current and three branch currents.

## Results

All figures come from the schematic, bench `bias`, with `ibias` loaded by an LVT diode (W/L = 4/0.3) and 1 pF for the DCO mirror gates. The settling time runs from `bias_en` crossing half of VDD to `ibias` reaching 95 % of its final value.

| corner | ibias (uA) | VDDA current, on (uA) | VDDA current, off (nA) | settling (ns) |
|---|---|---|---|---|
| tt | 28.5 | 73.0 | 0.6 | 13.0 |
| slow | 22.5 | 56.8 | 2.4 | 19.5 |
| fast | 37.0 | 94.7 | 0.5 | 8.7 |

Temperature was swept with the same bench at each corner's process and supply (`signoff sim ... bias --at temp=-40,27,105`):

| process, supply | ibias at -40 / 27 / 105 C (uA) | change, -40 to 105 C | settling (ns) |
|---|---|---|---|
| tt, 1.8 V | 30.3 / 28.5 / 26.8 | -12 % | 11.2 to 14.8 |
| ss, 1.71 V | 26.1 / 23.5 / 22.5 | -14 % | 15.1 to 19.5 |
| ff, 1.89 V | 37.0 / 33.7 / 30.9 | -17 % | 8.7 to 11.6 |

The slow corner is hot and the fast corner cold, so the current now spreads from 22.5 to 37.0 uA over the corners, where the constant-gm current alone stayed near 20 uA. The DCO range is sized for that spread (see the note on the DCO range). The off current is below 45 nA in every case.

## Crossings

The same bench was run once outside signoff at the two crossings of process, supply and temperature:

| case | ibias (uA) | settling (ns) | off current (nA) |
|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 26.1 | 15.1 | 0.6 |
| ff, 1.71 V, 105 C, low R and C | 26.6 | 14.3 | 41.7 |

We also ramped VDDA, VDD and `bias_en` together from 0 V in a scratch deck (100 ns and 10 us ramps, every node at 0 V at the start) at tt, at ss at -40, 27 and 105 C, and at ff at -40, 27 and 105 C. The start-up brought `ibias` to its final value in every case (22.3 to 37.3 uA).
