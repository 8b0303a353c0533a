# Bias: compensation of the start-up loop

The temperature-shaped bias oscillated at about 59 MHz in the block characterisation (see the note on the bias oscillation). We found the loop that oscillates and compensated it on the start-up node `kick`.

## Cause

With R2 across the M6 diode, the beta-multiplier core has no operating point of its own. Below about 0.5 V on `ngate`, R2 draws more current than M7 can return through the mirror, so without help the core falls back to zero current. The start-up therefore never releases. In an operating point at tt (schematic, LVT diode load), `kick` sits at 1.08 V, M11 sinks exactly the 1.36 uA of the pull-up M10, and M13 pulls 11.4 uA from `pgate`, about as much as M7 carries.

The start-up is thus a regulating amplifier that is always in the loop:

- `kick` is a high-impedance node between M10 and M11, and it drives M13;
- M13 pulls `pgate` down, and the mirror (M3, M4) copies the current into `ngate`;
- `ngate` drives M11, which pulls `kick` back down.

The loop holds `ngate` at the gate voltage of M11 at the pull-up's current, and the bias current is that voltage over R2 plus the current of M6. The loop gain is 33.5 dB at low frequency (tt). Its first pole is on `kick` at a few MHz, and the mirror gates on `pgate` (about 0.6 pF of long LVT PMOS) and the gates on `ngate` add two more poles in the tens of MHz. Unity gain falls at 113 MHz with -200 degrees of phase, so the loop has no phase margin.

The DAC's load plays no part. The same swing (17.9 to 41.7 uA at tt) appears with the DCO stopped, with it running and, on the core's own currents, with `dco_en` low and `ibias` cut off. The earlier bench `bias` only averaged its current, so it did not show the swing.

## Loop gain

We broke the loop at the gate of M13 (1 TH inductor from `kick`, AC injected through 1 F) in a scratch copy of the cell, with the DCO's DAC as load (DCO stopped). The phase margin is 180 degrees plus the phase at unity gain.

| version | corner | DC gain (dB) | unity gain (MHz) | phase margin (degrees) |
|---|---|---|---|---|
| no compensation | tt | 33.5 | 113 | -20 |
| 0.3 pF from `kick` to VSS (ideal, scratch deck only) | tt | 33.5 | 8.9 | 42 |
| CK and CG with RZ, as built | tt | 33.5 | 8.3 | 80 |
| CK and CG with RZ, as built | slow | 32.0 | 5.5 | 74 |
| CK and CG with RZ, as built | fast | 35.1 | 12.7 | 85 |

A capacitor alone sets a dominant pole on `kick`, but at 0.3 pF the margin is still only 42 degrees, since the mirror pole on `pgate` lies in the tens of MHz. A resistor in series adds a zero that cancels most of that pole's phase.

## Fix

- A res_high_po RZ (0.35 um wide, 32 um long, about 40 kohm) runs from `kick` to a node `comp`.
- Two MIM capacitors hang on `comp`: CK (11 x 11 um, about 240 fF) to `bias_en_a` and CG (8.7 x 8.7 um, about 150 fF) to VSS. For the loop both are to AC ground.
- `bias_en_a` is a copy of `bias_en` on VDDA, made by a new inverter (M14, M15) from `bias_en_b`.

A capacitor from `kick` to VSS alone would have to be charged by the pull-up of about 1.4 uA at every start, about 200 ns for 0.3 pF by estimate. CK turns the same capacitance into a start aid instead. When `bias_en` rises, M12 releases `kick` first, and then `bias_en_a` lifts `kick` by about 1.8 V times the share of CK in the total, close to the 1.0 to 1.1 V at which it runs. In a scratch run with all of the capacitance on CK (14 x 14 um), `kick` overshot to 1.67 V and the current peaked at 76 uA, which took longer to recover (143 ns at tt, 199 ns at slow).

When `bias_en` falls, `comp` is pushed below VSS and RZ bleeds it back through M12. RZ is poly on field oxide, so `comp` has no junction to forward-bias.

The compensation adds no DC path, so the operating point, the current and its slope with temperature are those of the first version.

## Results

Bench `bias_start` (schematic) drives `bias_en` through two kit inverters and loads three copies of the bias with the DCO: stopped (`dco_en` high, `dco_start` low, as in BIAS and WAKE), running (band 0, fine 1024), and disabled (`dco_en` low, read on the bias's own VDDA current). The start time runs from `bias_en` crossing half of VDD to the last instant outside 2 % of the final value. The bench takes 2.2 to 3.3 minutes of CPU a corner.

| corner | stopped (ns) | running (ns) | disabled (ns) | `ibias`, stopped (uA) | run |
|---|---|---|---|---|---|
| tt | 114.5 | 114.5 | 127.4 | 29.18 | `build/final/bias_start_tt` |
| slow | 167.6 | 167.5 | 170.9 | 23.25 | `build/final/bias_start_slow` |
| fast | 81.2 | 81.2 | 88.5 | 36.82 | `build/final/bias_start_fast` |

Before the fix a scratch deck with the same loads never settled (17.9 to 41.7 uA at tt, 59.7 MHz). The block characterisation, whose bias start failed on the first version, now runs through at tt (bench `blocks`, run `build/final/blocks_tt`, 13.4 minutes of CPU) and gives a bias start of 114.7 ns (`bias.start_s`) and a held-code coefficient of 54 ppm/C at N = 10. The tail of the start is slower than the loop's crossover suggests. At slow `kick` is within 0.08 V of its final value 50 ns after the edge, and the current then creeps in over another 100 ns. We did not trace this slow mode further, since the start meets the 32 reference cycles of the BIAS state with margin.
