# Control logic: sequencer, counters and Kp

`igla_sequencer` brings the PLL from reset or standby into TRACK. It searches the band, counts the calibration ring and the DCO gain, computes Kp and the fine preset, and restarts the DCO and divider on a reference edge before it hands over to the PI filter. Everything runs on `ref_clk`. The register block (`igla_regs`) holds the settings, and `enable` resets to 1, so the PLL starts by itself after reset.

| module | file | contents |
|---|---|---|
| `igla_sequencer` | `rtl/igla_sequencer.sv` | state machine, band choice, calibration, error bits |
| `igla_counter` | `rtl/igla_counter.sv` | edge counter for `div_clk` or `presc_clk`, window and done flag across domains |
| `igla_multiply` | `rtl/igla_multiply.sv` | shift-and-add multiplier, one bit a cycle |
| `igla_divide` | `rtl/igla_divide.sv` | restoring divider with a rounded, saturating quotient |
| `igla_regs` | `rtl/igla_regs.sv` | register block on the APB-like bus |

## States

The cycle counts below are as built, from `tb_ctrl` with its behavioural DCO at N = 10 (`div_clk` near 100 MHz). The state number is the one read in STATUS.

| state | number | outputs | reference cycles |
|---|---|---|---|
| IDLE | 0 | everything off, `div_rst` high | until `enable` |
| BIAS | 1 | `bias_en`, `dco_en`, `tdc_en`, DCO held | BIAS_WAIT (at least 1) |
| SEARCH | 2 | four trials at fine 1024, `cal_en` from the second cycle | 174 (43 or 44 a trial) |
| GAIN | 3 | short counts at fine 256 and 1792 for the band, then long counts on the band kept | 728, or 900 with a band move |
| KP | 4 | checks, Kp and preset, DCO still running | 72, or 92 when KP interpolates the written counts |
| START | 5 | synchronous restart, filter loads the preset | 4 |
| TRACK | 6 | filter and lock detector run, `out_en` after `lock` | until the time-out |
| STANDBY | 7 | everything off, codes and integrator held; with codes kept, `bias_en` and `dco_en` for the last 160 of every 65536 cycles | until `standby` clears |
| WAKE | 8 | as BIAS, codes held | BIAS_WAIT |
| HALT | 9 | everything off, error bit set | until `enable` clears |

With the reset value of BIAS_WAIT, a cold start reaches START 1006 cycles (10.06 us) after BIAS begins, or 1178 cycles (11.78 us) when GAIN moves the band, and TRACK 4 cycles later. The curvature corrections below added 39 cycles to KP. Before the short counts, the figures were 798 and 1355 cycles, and the band move took a cold start at N = 9 at slow to 14.48 to 15.20 us with acquisition and lock. BIAS begins on the third rising edge after the reset release. Acquisition and the lock detector's 32 cycles after it come on top.

Every count window starts with the same restart as START: the DCO is stopped (`dco_start_req` low) with the divider in reset, `div_rst` falls on the next edge, `dco_start_req` rises one edge later, and the window opens on the edge after that. In START the filter runs (`run` high) from the second edge after the request, which is when the first feedback edge has reached the TDC. `gear_start` is held through START, so TRACK always begins in the acquisition gear.

## Search and band choice

SEARCH keeps a trial bit of `band` while the 32-cycle count reaches 32, starting from band 8. Band 0 is the fastest, so the result is the slowest band that still reaches N f_ref at mid-scale. GAIN first chooses the band on short counts. It counts 64 cycles at fine 256 and 1792 and interpolates the code of the target count T = 64:

    place = 256 + (T - C_lo) * 1536 / (C_hi - C_lo)

A place below 410 or above 1638 lies within 10 % of the span from an end. GAIN then moves one band slower (below 410) or faster (above 1638) and makes the short counts once more. Of the two, the band whose place lies nearer 1024 is kept, the first one on a tie. A band is not moved past 0 or 15. Only then does GAIN count 256 cycles at fine 256 and 1792 on the band kept, and the same interpolation with T = 256 gives the preset. These long counts give Kp and are read in GAIN_LOW and GAIN_HIGH, which show the short counts while they are being made. Under `band_override` the short counts are skipped and GAIN makes only the long counts on BAND_OVR.

A short count resolves one count in about 16 (C_hi - C_lo at 64 cycles), so the place of the band choice is known to about 100 codes. A band whose place lies close to 410 can therefore be kept or moved either way, and both outcomes leave the place inside the span. A band move costs 172 cycles instead of 557.

`err_search` is set when the band kept has an empty span or a target outside its measured span (C_lo above 256 or C_hi below 256). With the move above, that happens only at an end band, unless the DCO gain is far from monotonic. The sequencer then goes to HALT and never reaches TRACK.

## Calibration

CAL runs beside SEARCH and GAIN. `cal_en` rises in the second cycle of SEARCH, the ring window opens four cycles later for 256 cycles, and `cal_en` falls when the count has been read, about 270 cycles after it rose. The count must lie within 87 to 293. At the plan's TDC steps of 15 and 35 ps the count is about 244 and 104, and the window reaches 20 % past both, so a dead ring (count 0) or a wrong ring ratio sets `err_cal`. Under `cal_override` the written CAL_COUNT is checked the same way. `err_cal` sends the sequencer to HALT at the end of KP's span check, after `err_search` has been judged, because a reference far off also moves the ring count out of its window and must still raise `err_search`.

## Counters

Each counter runs in the clock it counts. The reference side raises `active`, which releases the counting flops from reset, and one cycle later the gate, which crosses a two-flop synchroniser. Every edge that sees the synchronised gate high is counted, so a window of W reference cycles gives W f / f_ref counts within one. When the gate has fallen through the synchroniser, the counting side sets a finished flag, which returns through two reference flops, and only then is the count taken. A clock that does not return the flag within 32 reference cycles (dead, or below f_ref / 10) reads as 0. The counter stays busy until it is read, and the sequencer starts no window while it is busy, as described in the note on a counter window cut short by a restart.

## Kp and the preset

KP computes

    kp = round(20635976 * 64 / (R64 * C_ring * (C_hi - C_lo)))

with R64 = 1402, the ring period of 21.9 TDC steps in 1/64 steps (parameter `RING_STEPS`). The numerator sets the loop gain alpha to 0.1025. It is round(0.82 * 25165824), where 25165824 gave alpha = 0.125 in the first loop, which had one cycle of latency. With the two cycles of the second capture stage and beta = alpha / 32, the sampled loop has its -3 dB point at 2.63 to 3.74 MHz over the corners' measured gain ratios, where alpha = 0.125 would give up to 5.0 MHz. The constant part is folded at elaboration into 942013, so only C_ring (C_hi - C_lo) is formed at run time, by `igla_multiply` in 15 cycles. `igla_divide` then takes 16 cycles. It finds the quotient with one extra bit and rounds halves up, and it saturates at 4095 when the top of the numerator already reaches the denominator. The typical counts (C_ring 135, C_hi - C_lo 64) give 109.

The interpolation above uses the same divider, with (256 - C_lo) 1536 formed from the count in the cycle that starts the division. After the span checks, the place lies between 256 and 1792 and needs no clamp.

The DCO's frequency is concave in the fine code, so both results are corrected for the curvature at the place, with q = place - 256:

    preset = place - floor(q (1536 - q) 5 / 2^15)
    kp'    = min(1023, round(kp (12544 + 5 q) / 2^14))

The first is C u (1 - u) with C = 360 and u = q / 1536, at most 90 codes at mid-scale. The second scales Kp by the average gain over the local one at the lock code, 0.766 at q = 0 to 1.234 at q = 1536. The 12-bit quotient is scaled before the limit of 1023. Under `fine_override` the preset is FINE_OVR, and Kp is scaled at q = FINE_OVR - 256 clamped to 0 to 1536. The band choice and its margins use the linear place. The note on the DCO's curvature gives the reasons and the model runs.

The three products (C_ring (C_hi - C_lo), q (7680 - 5q) and Kp (12544 + 5q)) share one `igla_multiply` of 12 by 15 bits, 15 cycles each. KP takes 72 cycles from GAIN, and 92 under `cal_override` without `fine_override`, where it also interpolates the written counts.

Every step that acts before TRACK is one operation a cycle, because these paths are timed at about 4 ns. The divider forms its trial subtraction in two 11-bit halves, the upper one for both borrows, the multiplier takes both operands into registers at its start and adds 13 bits a cycle in two carry-select halves, and the band decision uses flags registered one cycle earlier. A quick OpenSTA run on the unsized Yosys netlist at ss_100C_1v60 with an ideal clock still gives about 10 ns on the worst of these paths (the SPAN subtraction behind the count multiplexers, and the divider step), mostly from unbuffered fanout. The flow has to size and buffer them.

## Overrides

| bit | effect |
|---|---|
| `band_override` | SEARCH is skipped, GAIN runs once at BAND_OVR |
| `fine_override` | the preset is FINE_OVR; TRACK acquires only from a FINE_OVR near the lock code, and from one far off every TRACK entry times out and restarts from the same preset, with no error bit set |
| `cal_override` | SEARCH, CAL and GAIN are skipped, KP uses CAL_COUNT, GAIN_LOW and GAIN_HIGH, and the band is BAND_OVR |

DIV_N is taken into `div_n` on entry to SEARCH, or in START under `cal_override`. A change of `cal_override` between SEARCH and START restarts the search, because the counts in use change with it.

## DIV_N written while enabled

A valid DIV_N write (6 to 10) while `enable` is set starts a new search with the new ratio. Any valid value counts, the ratio in use included. DIV_N takes the value on the edge that ends the access cycle, and the sequencer acts on the next edge (W + 1 below). The write clears the resume state in every state, so no later wake restarts from codes of the old ratio.

| state at the write | action |
|---|---|
| IDLE (enable clear) | DIV_N only, taken at the next SEARCH |
| BIAS, WAKE | the bias wait runs to its end, then SEARCH with the new ratio |
| SEARCH, GAIN, KP, START | SEARCH with the new ratio on W + 1, a count window under way is closed and its counter times out |
| TRACK | `lock` and `out_en` fall on W + 1, the DCO stops on W + 2 and SEARCH begins, with no `lock_lost` |
| STANDBY | stays in STANDBY, and the wake runs WAKE and then SEARCH |
| HALT | stays in HALT until `enable` is cleared, and the next start uses the new ratio |

A value outside 6 to 10 changes nothing but STATUS.err_ratio, in every state.

Under `cal_override` the written counts belong to the ratio they were measured at. A valid DIV_N write while enabled therefore also marks GAIN_LOW and GAIN_HIGH stale, and `err_cal` reads 1 until each of them has been written again (in either order). The sequencer restarts as above, reaches KP, and waits there with the DCO running at BAND_OVR, judging the counts again every few cycles. When the second count is written, `err_cal` falls and KP goes on into START and TRACK by itself. The sequencer never enters TRACK while the counts are stale. We chose this wait over HALT because the software's next step (writing the counts of the new ratio) is then also the restart, and because HALT clears on a disable, which would let a later start use the stale counts. The stale marks survive a disable and come back if `cal_override` is set again, and `err_cal` ignores them while `cal_override` is clear.

## TRACK, standby and errors

In TRACK a timer counts cycles without `lock` and is cleared by `lock`. At 500 the sequencer returns to SEARCH (to KP under `cal_override`). This covers both a TRACK entry that never locks and a loss of lock that does not recover. `out_en` rises on the cycle after `lock` and stays high through a loss of lock until TRACK is left.

Leaving TRACK for any reason (standby, time-out, `enable` cleared) first drops `out_en` and holds everything else for one cycle. On the next edge the DCO stops, the divider goes into reset and, for STANDBY, bias, DCO and TDC are switched off. In STANDBY and WAKE the filter neither loads nor runs, so the fine code and integrator are held, as are `band` and Kp. WAKE waits BIAS_WAIT cycles and then restarts into TRACK from the held codes.

The DAC holds its mirror gates on capacitors through standby, and at 105 °C their junction leakage lowers the DCO's frequency by about 7 ppm a microsecond. While codes are kept, STANDBY therefore turns the bias and the DAC on, with the DCO stopped, the divider in reset and the TDC off, for the last 160 cycles of every 65536 (655 µs). The DAC's own delay closes its fast-charge switches 0.6 to 1.1 µs into each refresh, and the diodes take the gates back to their running values, so a wake never starts on gates that drooped for more than one period, whatever the length of the standby. A wake during a refresh goes on into WAKE as usual. The period and length are `REFRESH_PERIOD` and `REFRESH_CYCLES` of `igla_sequencer`. Standby requested before TRACK was reached leaves no codes to resume, so WAKE then runs the whole sequence from SEARCH.

`lock_lost` in STATUS is set when `lock` falls while the filter runs and is cleared by writing 1. Leaving TRACK also clears `lock`, two cycles after `run`, and does not count as a loss, nor does the drop on a DIV_N write. `err_search` and `err_cal` stay set in HALT and are cleared when `enable` is cleared, except the `err_cal` of stale counts under `cal_override`, which clears only when both counts have been written.

## Tests

| testbench | covers |
|---|---|
| `tb_regs` | reset values, widths, read-only registers, every DIV_N value from 0 to 15 with err_ratio and its clear, bus timing |
| `tb_arith` | divider rounding, saturation and zero denominator, 300 random divisions, multiplier in both operand orders at 12 by 12 and 12 by 15 bits with 100 random products each, operands changed after the start, cycle count |
| `tb_kp` | Kp and preset on written counts against exact integer and real references at q near 0.2, 0.5 and 0.8 of the span and at both ends, ring and span swapped, a Kp above 1023 scaled under it, a saturated quotient, FINE_OVR inside and outside 256 to 1792 with both roundings of Kp, the window edges, every error |
| `tb_ctrl` | cold start order and cycle counts, search trials, window lengths and bands of the short and long gain counts, restart order, lock and `out_en`, loss and recovery, STANDBY and WAKE holding the codes, one refresh of 160 cycles in a period of STANDBY with only the bias and the DAC on, time-out to SEARCH, band moves kept and undone with their cycle counts, band override with long counts only, a window cut short, dead and fast rings, references above and below the DCO range |
| `tb_ratio` | a DIV_N write in IDLE, BIAS, SEARCH, GAIN, KP, START, TRACK before and in lock, STANDBY, WAKE and HALT, each followed by a relock at the new ratio; a refused value in lock; under `cal_override` the wait in KP with `err_cal`, one count written, a disable in between, both orders of the counts, and the override cleared and set again |
| `tb_reset` | no unknown output (`prdata` included) four cycles after reset, with the bus idle and its address and data undriven |
