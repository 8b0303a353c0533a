# Logic: the DAC lines

The DCO's DAC takes the fine code as lines rather than binary bits. The six low bits drive binary units, and the five upper bits become 31 equal segments on a thermometer code. Every line comes from a flop of the logic together with its complement, so that the switch and dump gates of a unit change together and no decoder or latch sits on the analog cell.

## Lines

| port of `igla_ctrl` | pins | value |
|---|---|---|
| `fine_line[5:0]` | `fine0` to `fine5` | `fine[5:0]` |
| `fine_line_b[5:0]` | `fine0_b` to `fine5_b` | `~fine[5:0]` |
| `seg[31:1]` | `seg1` to `seg31` | `seg[k]` is high when `fine[10:6] >= k` |
| `seg_b[31:1]` | `seg1_b` to `seg31_b` | `~seg` |

The DAC's code is the sum of the binary lines plus 64 for every segment line that is high, 0 to 2047.

## Timing

The lines are registered in the loop filter, in the same reset, load and run branches as `fine`, and from the same next value (`preset` on a load, the selected candidate on a run). They therefore change on the same rising edge as `fine`, and the loop's latency stays at two cycles. `fine[10:0]` is kept for the FINE register and the testbenches.

The segment decode follows the filter's select. Each line compares five bits with a constant, a few gates in depth on the full-cycle path from the second capture stage.

## Synthesis

The pytest synthesis of `igla_ctrl` (Yosys with the tt Liberty, no sizing, commit 9ced93c) gave 4469 cells and 731 flops, against 4243 cells and 664 flops with the binary code. The 74 lines add 67 flops because Yosys merges flops with the same input. `fine_line[5:0]` shares the flops of `fine[5:0]`, and `seg[16]` shares the flop of `fine[10]`. A line and its complement are never merged. If the layout needs equal loads on a line and its complement, those 7 flops must be kept apart in the flow.

## Verification

- `tests/rtl/tb_lines.sv` loads each of the 2048 codes into the filter as a preset, in rising and in falling order, and then runs 29,000 cycles of random TDC codes, gains and gears that visit about 1960 codes and both clamps. One nanosecond after every rising edge it checks each line and complement against `fine`, and it fails any change of `fine` or of a line away from a rising edge.
- The `igla_ctrl` testbenches of the sequence, the patterns, the ratio writes, Kp and the register map check the lines against `fine` on every falling edge, through every state and under the fine override (`tests/rtl/igla_lines_check.svh`).
- The DCO model forms its code from the lines and prints a FAIL line for a segment above a low one or a complement that is not the inverse of its line, so the model and logic benches check the decode in each of their cases.
