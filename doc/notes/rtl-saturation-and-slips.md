# Saturated codes, slips and the acquisition gear

A saturated TDC code (0 or 8) now moves the integrator as well as the proportional path, and its sign comes from a slip decision made on the divider rather than on the code sequence. The acquisition gear ends when the code has stayed in range for 8 consecutive samples. We made these changes because a saturated code that moved the proportional path alone could not pull in a 1 % drift, and because with integral action the phase can cross the seven in-range codes in one cycle, so a jump from 0 to 8 is no longer evidence of a slip.

## Saturated codes in the filter

The proportional path is unchanged: a saturated code counts as 8 steps, times 2 in the acquisition gear. The integrator takes `SAT_WEIGHT` steps with the same gear scaling (8 in acquisition), so the step of a saturated code is `SAT_WEIGHT * kp` or `8 * SAT_WEIGHT * kp` in units of 2^-11 fine LSB. The gear factors were 4 and 16 with one cycle of latency, and the note on acquisition with two cycles of latency gives the reason for the change.

| parameter | range | default | meaning |
|---|---|---|---|
| `SAT_WEIGHT` | 0 to 8 | 5 | integrator weight of a saturated code in TDC steps; 0 leaves the integrator alone |
| `ACQUIRE_P_SHIFT` | 0 to 2 | 2 | proportional factor of the acquisition gear for codes 1 to 7, log2 |
| `ACQUIRE_SATURATED_P_SHIFT` | 0 to 2 | 1 | proportional factor of the acquisition gear for codes 0 and 8, log2 |
| `ACQUIRE_I_SHIFT` | 0 to 4 | 3 | integral factor of the acquisition gear, log2 |

The weight of 7 came from the model's sweep over the relock cases with one cycle of latency (see the note on the saturated weight). With two cycles of latency the default is 5, from the runs in the note on acquisition with two cycles of latency. A value outside 0 to 8 stops elaboration. The largest step, 16 x 8 x 1023 = 130,944, fits the 17-bit step register. `kp * SAT_WEIGHT` is registered beside `kp` and 3 `kp`, so the half-cycle path from the code capture gains only one more term in the select of the step.

## Filter load, run and hold

`track` is replaced by two inputs, so that standby can hold the loop without reloading it.

| `load` | `run` | action on the rising edge |
|---|---|---|
| 1 | any | integrator and `fine` take `preset`, pending step cleared |
| 0 | 1 | update from the code, as before |
| 0 | 0 | everything held, including the step of the last sample |

The held step is applied on the first edge with `run` high again, so no sample is lost or counted twice across standby. The integrator is held by a zero step into its adder rather than by a hold mux, which would lengthen its full-cycle path.

## Slip decision

`igla_slip` counts `div_clk` rising edges in a 3-bit Gray counter clocked by `div_clk` (up to about 420 MHz). Two flops on the falling edge of `ref_clk` synchronise it. Two more hold the count at the previous falling edge and that count plus one, so each window between falling reference edges is judged by two comparisons, which leaves most of the half cycle to the sign memory. A window with no edge means that the feedback clock fell behind by a cycle (`lost`), and one with two or more means that it ran ahead (`gained`). A first stage caught by an edge settles to the count before or after it, and both are valid Gray codes, so such an edge is counted in one window or the next, never in both. The counter leaves reset while the divider is still held in reset. In lock the `div_clk` edges lie half a period from the window ends.

Timing of one sample, with R(k) the reference edge at which the TDC samples and F(k) the falling edge after it:

| event | edge |
|---|---|
| code k captured (raw bits) | F(k) |
| code k in the second capture stage | R(k+1) |
| edges of window k (F(k-1) to F(k)) out of the synchroniser | F(k+1) |
| `fine` updated from code k | R(k+2) |
| window k paired with code k in the sign memory | R(k+2) |
| integrator step of code k applied | R(k+3) |
| first code whose sign uses window k | code k+1 |

The code of the slipped period therefore goes out with the sign from before the slip. Before the second capture stage (note on a late TDC bit at the one-hot capture) `fine` moved on R(k+1), the pairing still came on R(k+2), and the code after the slipped period also kept the old sign. A slip leaves the phase half a reference period (about 140 to 330 TDC steps) from the nearest in-range code, and two cycles of frequency error or correction cannot cover that, so the late decision never meets an in-range code.

## Sign of a saturated code

The decode keeps a net slip count since the last in-range code (limited to ±3) and a remembered side.

| condition | sign given to a saturated code |
|---|---|
| the previous code was in range | its own (code 8 positive, code 0 negative) |
| no slip since the last in-range code | its own |
| net slip count not zero | the side of the count (ahead positive) |
| count back at zero after a slip | the side of the last nonzero count, until a saturated code agrees with it |

A jump between 0 and 8 with one edge in every window is a fast crossing, so both codes keep their own signs. An in-range code clears the count and the side, because the loop can lock on whichever feedback edge it meets.

The last row is needed because the window reaches half a period on both sides while a lagging code reads 0 only within the low time of `div_clk`. The divider's high time is 52 to 68 % of the period at N = 6 to 10 (note on the feedback divider), so a lag of 32 to 48 % of the period already reads code 8. Giving code 8 its own sign there held the phase at the window edge (note on the slip window edge).

## Acquisition gear

`igla_gear` holds `acquire` from `start` until 8 consecutive samples taken with `run` high are in range (codes 1 to 7), or until `MAX_CYCLES` samples have been taken when that parameter is not 0. A saturated sample restarts the in-range count. The bound was added at 32 because, with one cycle of latency and the gear factors 4 and 16, a loop whose local DCO gain lies 14 to 22 % above the GAIN count's swung with saturated codes at both ends and never saw 8 in-range samples in a row, until the 500-cycle time-out. With two cycles of latency and the gear factors 2 and 8, the same bound cut short cold starts and relocks that need the gear for a few hundred samples, so it is off by default (note on acquisition with two cycles of latency). `start` wins over `run`, so the sample of the edge on which it is high is not counted, and the sequencer holds it through START so that every TRACK entry, including a wake, begins in the acquisition gear. With `run` low the count and the gear are held. After the gear has ended, only the next `start` brings it back.

## Tests

| testbench | covers |
|---|---|
| `tb_slip` | one, none, two, three and seven edges a window, the one-window lag of the outputs, edges 0.2 ns either side of a falling edge, 420 MHz, a stopped `div_clk`, reset |
| `tb_decode` | the earlier code cases, fast crossings, a lag and a lead slip with the one-code latency, the side kept after a slip back in both directions and released by an agreeing code, a slip while in range, the ±3 limit, restarts and the first window after them, the count held outside track |
| `tb_filter` | known steps in both gears, saturated codes of both signs on both codes at `SAT_WEIGHT` 4, 0 and 8, the widest step (kp 1023, weight 8, acquisition), hold over 5 cycles with a pending step, `load` over `run`, clamps, 400 random updates against a model of all three weights |
| `tb_gear` | 7 and 8 in-range samples, a saturated sample restarting the count, 31 and 32 samples with and without saturated codes, both exits on the same sample, the bound across a restart and standby, other counts, a second start mid-count, `start` with `run`, hold through standby, reset |

We removed the main rules one at a time from a copy of the RTL (for example the kept side, the ±3 limit, the second synchroniser stage, the saturated weight and the hold), and each removal made its testbench fail.

## Open points

- The flow's SDC must declare `div_clk` as a clock and cut the path from the Gray counter into the first synchroniser stage (or limit it to one `div_clk` period).
- The model bench should carry the divider's high time and include a lag beyond the low time, which only appears with a frequency error of a few percent.
