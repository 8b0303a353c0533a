# Bias

## Design

The bias is a beta-multiplier (constant-gm) reference on VDDA. Two LVT NMOS devices (M6 and M7, W/L = 4/1, M7 four times wider) carry equal currents set by a PMOS mirror, and a res_high_po resistor R1 (0.35 um wide, 4 um long, about 5 kohm) in the source of M7 sets the current. With K = 4 the transconductance of M6 equals 1/R, so gm of any LVT NMOS that runs at the same current density follows 1/R. The DCO's starved stages use LVT NMOS tails, so their delay follows R·C rather than the transistor corner.

A third PMOS (M5) copies the current 1:1 into `ibias`, where the DCO terminates it in its own LVT diode. The PMOS mirror uses LVT devices with L = 2 um. The LVT threshold leaves headroom for M7 at 1.71 V, and the long channel keeps the output copy close to the core current although its drain sits about 0.5 V lower than the diode side.

| port | direction | level | function |
|---|---|---|---|
| `bias_en` | in | VDD logic | 1 runs the reference, 0 turns it off |
| `ibias` | out | analog | 20 uA sourced from VDDA into the DCO diode |
| `VDDA` | supply | 1.8 V | analog supply |
| `VSS` | supply | 0 V | ground |

## Enable and start-up

An inverter on VDDA makes `bias_en_b`. With `bias_en` low, M8 pulls `pgate` to VDDA and M9 pulls `ngate` to VSS, so every branch is off and `ibias` carries no current. The start-up node `kick` is held low by M12 in that state, so the start-up draws nothing either.

When `bias_en` rises, the weak pull-up M10 (W/L = 0.42/8) raises `kick`, and M13 pulls `pgate` down until current flows in the core. Once `ngate` rises, M11 pulls `kick` back to ground and M13 turns off. The pull-up keeps drawing about 1 uA while the bias runs, which is the difference between the VDDA current and three branch currents.

## Results

All figures come from the schematic, bench `bias`, with `ibias` loaded by an LVT diode (W/L = 4/0.3) and 1 pF for the DCO mirror gates. The settling time runs from `bias_en` crossing half of VDD to `ibias` reaching 95 % of its final value.

| corner | ibias (uA) | VDDA current, on (uA) | VDDA current, off (nA) | settling (ns) |
|---|---|---|---|---|
| tt | 20.1 | 61.4 | 0.5 | 12.3 |
| slow | 20.1 | 61.0 | 2.1 | 19.4 |
| fast | 20.2 | 62.1 | 0.3 | 7.8 |

Temperature alone was checked with the same bench at tt process and 1.8 V, outside signoff:

| temperature (C) | ibias (uA) | settling (ns) |
|---|---|---|
| -40 | 16.3 | 9.9 |
| 27 | 20.1 | 12.3 |
| 105 | 23.9 | 14.4 |

The current moves with temperature because a constant-gm reference holds gm, not current, and mobility falls as the die heats. At the slow and fast corners the resistor corner compensates for the temperature, so both land near 20 uA.

## Crossings

The same bench was run once outside signoff at the crossings of process, supply, temperature and resistor corner. The current spreads from -19 % to +23 % about its nominal 20 uA.

| case | ibias (uA) | settling (ns) | off current (nA) |
|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 16.3 | 13.8 | 0.5 |
| ff, 1.71 V, 105 C, low R and C | 22.5 | 13.6 | 24.7 |
| ss, 1.71 V, 105 C, low R and C | 24.6 | 19.6 | 1.6 |
| ff, 1.89 V, -40 C, high R and C | 16.3 | 7.4 | 0.3 |

We also ramped VDDA, VDD and `bias_en` together from 0 V (100 ns and 10 us ramps, tt, ss and ff, from an initial state with every node at 0 V). The start-up brought `ibias` to its final value in every case (19.4 to 20.9 uA).
