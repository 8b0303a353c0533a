# Bias

## Design

The bias is a beta-multiplier reference on VDDA with a second resistor that makes its current fall with temperature. Two LVT NMOS devices (M6 and M7, W/L = 4/1, M7 four times wider) sit under a PMOS mirror (M3, M4). A res_high_po resistor R1 (0.35 um wide, 4 um long, about 5 kohm) is placed in the source of M7, and a second res_high_po resistor R2 (0.35 um wide, 36 um long, about 45 kohm) across the M6 diode. With R2 in place the core has no operating point of its own, and the start-up stays in the loop as its amplifier. The loop holds `ngate` at the gate voltage of M11 at the pull-up's current, so the current is that voltage over R2 plus the current of M6. It falls about 15 % from -40 C to 105 C, which cancels most of the ring's own rise in frequency with temperature (see the note on the bias over temperature).

A third PMOS (M5, 1.375 times M3) copies the current into `ibias`, where the DCO terminates it in its own LVT diode. The PMOS mirror uses LVT devices with L = 2 um. The LVT threshold leaves headroom for M7 at 1.71 V, and the long channel keeps the output copy close to its ratio although its drain sits about 0.5 V lower than the diode side.

| port | direction | level | function |
|---|---|---|---|
| `bias_en` | in | VDD logic | 1 runs the reference, 0 turns it off |
| `ibias` | out | analog | 28.5 uA at tt and 27 C, sourced from VDDA into the DCO diode |
| `VDDA` | supply | 1.8 V | analog supply |
| `VSS` | supply | 0 V | ground |

## Enable and start-up

An inverter on VDDA (M1, M2) makes `bias_en_b`, and a second one (M14, M15) makes `bias_en_a`, a copy of `bias_en` on VDDA. With `bias_en` low, M8 pulls `pgate` to VDDA and M9 pulls `ngate` to VSS, so every branch is off and `ibias` carries no current. The start-up node `kick` is held low by M12 in that state, so the start-up draws nothing either.

When `bias_en` rises, M12 lets go of `kick`, and `bias_en_a` then lifts it through CK to about its running level. M13 pulls `pgate` down and current flows in the core. The weak pull-up M10 (W/L = 0.42/8, about 1.4 uA) and M11, whose gate is `ngate`, then hold `kick` where M13 keeps the loop in balance, about 1.0 to 1.1 V. RZ, CK and CG set the dominant pole and a zero of that loop (see the note on the bias compensation).

| device | size | purpose |
|---|---|---|
| M10 | 0.42/8 um | pull-up on `kick`, about 1.4 uA at tt |
| M11 | LVT 1/1 um | senses `ngate`, pulls `kick` down |
| M13 | 0.42/1 um | pulls `pgate` down, 11 uA at tt |
| RZ | res_high_po 0.35 x 32 um | zero near the mirror pole |
| CK | MIM 11 x 11 um | compensation, lifts `kick` at the start |
| CG | MIM 8.7 x 8.7 um | compensation |

## Results

All figures come from the schematic, bench `bias`, with `ibias` loaded by an LVT diode (W/L = 4/0.3) and 1 pF for the DCO mirror gates. The settling time runs from `bias_en` crossing half of VDD to `ibias` reaching 95 % of its final value. Each corner was run at -40, 27 and 105 C with its process and supply (`signoff sim signoff/igla.toml bias --corner X --at temp=-40,27,105`, runs `build/final/bias_X`). The corner's own temperature is 27 C at tt, 105 C at slow and -40 C at fast.

| process, supply | ibias at -40 / 27 / 105 C (uA) | change, -40 to 105 C | VDDA current at the corner, on (uA) | off (nA) | settling (ns) |
|---|---|---|---|---|---|
| tt, 1.8 V | 31.3 / 29.1 / 27.0 | -14.9 % | 73.7 | 1.0 to 23 | 27.7 to 32.9 |
| ss, 1.71 V | 27.2 / 25.1 / 23.2 | -15.9 % | 58.6 | 0.6 to 5.0 | 59.4 to 65.3 |
| ff, 1.89 V | 36.8 / 34.2 / 31.6 | -15.1 % | 93.4 | 0.5 to 133 | 17.2 to 22.3 |

The slow corner is hot and the fast corner cold, so the current spreads from 23.2 to 36.8 uA over the corners, where the constant-gm current alone stayed near 20 uA. The DCO range is sized for that spread (see the note on the DCO range). The highest off current, 133 nA, is at ff, 1.89 V and 105 C, which is not a locked corner.

With the DCO's DAC as load, bench `bias_start` gives the start times in the note on the bias compensation (82 to 171 ns within 2 %).

## Crossings

The same bench was run once outside signoff at the crossings (`signoff sim benches/crossings.toml bias --corner X`, runs `build/final/bias_X`):

| case | ibias (uA) | settling (ns) | off current (nA) |
|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C (`slow_cold`) | 27.2 | 60.5 | 0.6 |
| ff, 1.71 V, 105 C, low R and C (`fast_hot`) | 27.3 | 33.6 | 106 |
| ss, 1.71 V, 105 C, low R and C (`slow_low_rc`) | 28.4 | 89.7 | 5.0 |
| ff, 1.89 V, -40 C, high R and C (`fast_high_rc`) | 30.4 | 15.0 | 0.5 |

We also ramped VDDA, VDD and `bias_en` together from 0 V in a scratch deck (100 ns and 10 us ramps, every node at 0 V at the start, LVT diode and 1 pF as load) at tt, slow, fast, `slow_cold` and `fast_hot`. The start-up brought `ibias` to the same value as the bench in every case (23.2 to 36.8 uA).
