# Loop check at fast: a glitch at the DAC's mid-scale carry

At fast the transistor check started in lock at fine 1029 (13 ppm, 0.0 ps) and the first update after the 2 tau step moved the code the right way, to 1020. The error then jumped from -40.7 ps to +484 ps in one reference cycle, every TDC code after it was saturated, and the check ended with a lag of 721 ps and fine at 1080. The bench read this as a wrong correction.

## Cause

The DCO periods of each reference cycle, from the check's own waveforms (CI run, schematic), show where the phase went:

| cycle | fine | DCO periods against 1 GHz (ppm) |
|---|---|---|
| 2 | 1029 | +157 to +354 |
| 3 | 1020 | -150897, -158087, -76942, -34434, -16898, -9542, -6135, -4542, -3843 |
| 4 | 1020 | -3313 to -1890 |
| 5 | 1063 | -228996, -118569, -46699, -13349, +16, +5586, +7584, +8785 |
| 6 to 9 | 1063 to 1075 | +1019 to +10891 |

The step from 1029 to 1020 should slow the DCO by about 1900 ppm (9 codes at 216 kHz). Instead the first two periods were 15 % long and the next seven returned over about 7 ns, which cost some 460 ps of phase in that one cycle. The code crossed the mid-scale carry (1024), where bit 10 falls and bits 3 to 9 rise. The fine code probe, which sums the bits after their 2 kΩ pin resistors, reads up to 1444 for about 0.3 ns at that change, so the bits reach the DAC well apart. The next update, from 1020 to 1063, crossed the same carry the other way and cost another 440 ps. Between the two glitches the loop worked as designed. The saturated codes raised fine by about 4 a cycle, and the lag fell by 60 to 85 ps a cycle (951, 892, 810 and 723 ps), so it was neither a wrong sign nor a trim or Kp fault.

The lock code at fast (1028.7) lies five codes above the carry, so any correction of more than five codes crosses it. At tt (925 to 909) and slow (720 to 689) the first update moved only lower bits, and those periods show short kicks of the opposite sign to the step (about +2000 ppm for two periods at tt), which the measured step response now carries.

## Fix

The loop bench run of this tree at fast (`--out build/loop_fast`) repeated it exactly: start at 1029 (13 ppm, 0.6 ps), 1029 to 1020 on the first update, +483.8 ps one cycle later and 723.7 ps with fine at 1080.1 at the end.

The fault lies in the DCO's DAC and its switch drive, not in the loop or the bench. A major carry must move the DCO by its own step, which needs the switch gates of all bits to switch together (equal drive for equal load, or the bits retimed next to the DAC) and the charge of the switched units kept off `vp`. Until the DAC is changed the check at fast stays failed. The model does not carry the carry glitch, since the step response is measured on a few tracking LSB away from the mid-scale carry.
