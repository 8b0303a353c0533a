# Control logic

`igla_ctrl` is clocked by `ref_clk` at 100 MHz and is written for sky130_fd_sc_hd. The sequencer brings up the bias, searches the band, counts the calibration ring and the DCO gain, computes Kp and restarts the DCO and divider on a reference edge. It then hands over to the TDC decode, the PI filter on the fine code and the lock detector. A register block on an APB-like bus holds the settings. The sequencer, counters, Kp arithmetic and registers are described in the note on the sequencer.

| module | file | contents |
|---|---|---|
| `igla_ctrl` | `rtl/igla_ctrl.sv` | top, reset synchroniser, loss-of-lock event |
| `igla_regs` | `rtl/igla_regs.sv` | register block, DIV_N write pulse, stale marks of the written gain counts |
| `igla_sequencer` | `rtl/igla_sequencer.sv` | states, band choice, calibration, Kp and preset, restarts, `out_en` |
| `igla_counter` | `rtl/igla_counter.sv` | `div_clk` and `presc_clk` counters in their own domains |
| `igla_multiply`, `igla_divide` | `rtl/igla_multiply.sv`, `rtl/igla_divide.sv` | sequential arithmetic for Kp and the preset |
| `igla_tdc_decode` | `rtl/igla_tdc_decode.sv` | falling-edge capture, count of ones, saturation, slip memory |
| `igla_pi_filter` | `rtl/igla_pi_filter.sv` | integrator and proportional path, clamps |
| `igla_gear` | `rtl/igla_gear.sv` | acquisition gear |
| `igla_lock_detect` | `rtl/igla_lock_detect.sv` | lock and loss of lock |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | logic clock, rising edge |
| `rst_n` | in | 1 | asynchronous assert, released through two flops |
| `tdc_q` | in | 8 | TDC latches, captured on the falling edge of `ref_clk` and again on the next rising edge |
| `div_clk` | in | 1 | divider output, counted in SEARCH and GAIN and used for the slip decision |
| `presc_clk` | in | 1 | prescaler output, counted in CAL |
| `psel`, `penable`, `pwrite` | in | 1 | bus control: a setup cycle, then an access cycle, no wait states |
| `paddr` | in | 4 | register address |
| `pwdata` | in | 16 | write data, taken on the rising edge that ends the access cycle |
| `prdata` | out | 16 | read data, valid in the access cycle, 0 otherwise |
| `band` | out | 4 | DCO band, 0 is the fastest |
| `fine` | out | 11 | DCO fine code, registered |
| `div_n` | out | 4 | divider ratio, taken from DIV_N on entry to SEARCH (a DIV_N write while enabled restarts the search) |
| `div_rst` | out | 1 | divider reset, released one cycle before `dco_start_req` rises |
| `dco_en`, `tdc_en`, `bias_en` | out | 1 | block enables, off in IDLE, STANDBY and HALT |
| `dco_start_req` | out | 1 | start request to the TDC's start retimer |
| `cal_en` | out | 1 | ring and prescaler on, during CAL |
| `out_en` | out | 1 | `CLK_OUT` gate, rises one cycle after `lock` and falls one cycle before the DCO stops |
| `lock` | out | 1 | lock detect |
| `lock_lost` | out | 1 | sticky loss of lock, cleared by writing 1 to STATUS bit 5 |
| `err_search`, `err_cal` | out | 1 | search and calibration errors, held in HALT |

## Start of TRACK

Edges are the rising edges of `ref_clk` counted from the entry into START (edge 0).

| edge | event |
|---|---|
| 0 | `div_rst` high and `dco_start_req` low, the filter loads the preset (or holds its codes after WAKE) |
| 1 | `div_rst` falls |
| 2 | `dco_start_req` rises |
| 3 | the TDC's start retimer raises `dco_start`, and the DCO starts |
| 4 | TRACK begins, and the TDC sample taken at this edge is the first one used |
| 5 | that sample is copied into the second capture stage, and `update` rises |
| 6 | first update of `fine`, in the acquisition gear |

The wait of two cycles between the request and TRACK covers the retimer and the first feedback edge. The decode, gear, filter and lock detector run on `update`, which is `run` delayed by one cycle, so that they start and stop with the samples taken in TRACK. A divider whose first edge follows the start by anything from one to N DCO cycles puts a feedback edge near edge 4, so the filter never sees the empty samples taken before the divider runs.

## Decode

The code is the count of ones in `tdc_q`, so a bubble costs at most one step, and the error is e = code - 4. A positive error means the feedback clock leads, and the filter lowers `fine`. Codes 0 and 8 are saturated and enter the filter with magnitude 8. A saturated code that follows an in-range code takes its own sign (8 is positive). One that follows a saturated code keeps the sign used for that one, since a jump straight between 0 and 8 is a slipped cycle and not a change of sign (`loop-slip-memory.md`). The memory is cleared outside TRACK.

The raw `tdc_q` bits are captured on the falling edge of `ref_clk` and copied into a second stage on the next rising edge, and the count is taken from the second stage. A TDC stage within about 1 ps of its threshold can change its bit up to 5.2 ns after the reference edge, inside the falling-edge capture window. The half cycle between the two stages is resolution time for a first-stage flop caught that way, and whichever level it settles to, the second stage holds one of the 256 patterns, each of which gives exactly one code. The sample taken at reference edge k therefore changes `fine` on edge k + 2.

The slip count of a window reaches the rising edge together with the code of the same window, and both update the slip memory on the edge on which that code moves `fine`. The memory gives two signs, one for code 0 and one for code 8, to the codes that follow, so the code of a slipped period still goes out with the sign from before the slip.

## Filter

The integrator I is kept in 11.11 fixed point, so ki = kp / 32 is exact and needs no rounding. With g_p = 4 for codes 1 to 7, g_p = 2 for codes 0 and 8 and g_i = 8 in the acquisition gear (1 and 1 in the tracking gear, parameters `ACQUIRE_P_SHIFT`, `ACQUIRE_SATURATED_P_SHIFT` and `ACQUIRE_I_SHIFT`), the sample of edge k gives

- `fine` = clamp(round(I - g_p * kp * e / 64), 0, 2047) on edge k + 2;
- I = clamp(I - g_i * kp * e / 2048) on edge k + 3, for codes 1 to 7. A saturated code moves I by `SAT_WEIGHT` steps in place of 8 (note on saturated codes, slips and the acquisition gear).

Rounding is to nearest, with halves rounded up. I is clamped to 0 at the bottom and to 2047.5 minus one integrator LSB at the top.

The filter computes `fine` during the cycle for all nine codes from I, the gear and the slip memory, and the one-hot code from the second stage picks one of them, so the count of ones stays off the adders. The integrator step of each sample is registered and reaches I one edge later, so the integrator adder has a full cycle. The proportional path has two cycles of latency from the reference edge, and the integral path three. The loop gain alpha is 0.1025 for that latency (section on Kp in the note on the sequencer). The integral gain per cycle is beta/alpha = 1/32 of the proportional gain.

The integrator register holds I plus half a fine LSB, so that the rounding needs no adder of its own. `kp` and 3 `kp` are registered on every edge, so a change of `kp` takes effect after one cycle.

## Lock detector

| condition | action |
|---|---|
| 32 consecutive samples with code 3, 4 or 5 after the acquisition gear has ended | `lock` asserted on the update of the 32nd; a sample in the gear restarts the count |
| 4 consecutive samples with code 0 or 8 while locked | `lock` cleared, `lock_lost` set |
| leaving TRACK | `lock` cleared and the counts restart |
| DIV_N written while enabled | `lock` cleared one cycle after the write, with no loss recorded |

`lock_lost` is cleared only by reset. Saturation before lock does not set it. After a loss the detector can assert `lock` again.

## Synthesis and timing

The synthesis test in `tests/test_rtl.py` reads every file with `read_slang -DSYNTHESIS` and maps the logic onto the typical sky130_fd_sc_hd Liberty (`dfflibmap` and `abc`, no dont-use list). It gives 4,137 cells and 37,300 um2, of which 664 are flops (15 of them on the falling edge), and no latch. The sequencer with its arithmetic is about 2,500 cells and the PI filter about 950. The curvature corrections of Kp and the preset added 405 cells (3,732 before), and the separate acquisition factor of saturated codes 106 more (4,243 cells). The co-simulation wrapper sits in `rtl/` too and is hidden from synthesis by `ifndef SYNTHESIS`.

A quick OpenSTA check of the first cut (1,094 cells, before the sequencer and the register block) against the ss_100C_1v60 Liberty (ideal clocks, no wire load, no sizing, `tdc_q` valid 1 ns after the rising edge) gives:

| path | slack (ns) |
|---|---|
| `tdc_q` through the count to the falling-edge capture | +0.1 |
| capture to `fine` (half cycle) | +1.2 |
| worst full-cycle path (`acquire` with a fanout of 60 into the candidate adders) | -1.1 |
| reset synchroniser to the falling-edge flops (recovery) | 0.0 |

The two paths at or below zero both start at a flop with a large fanout and a 2 to 4 ns clock-to-output in this unsized netlist, which buffering in the flow is expected to remove. The stock flow with its slow and fast corners decides the result. Note that `tdc_q` must be constrained from the rising edge of `ref_clk`, because the TDC latches change just after it.

The table predates the second capture stage. The count now sits behind the rising-edge stage, so the path from `tdc_q` to the falling-edge capture has no logic, and the count and select to `fine` have a full cycle. The path between the two stages must stay a direct flop-to-flop connection, since its whole half cycle (at least 2 ns at ss) is resolution time. The SDC's input delay on `tdc_q` is the latest bit change measured by the `tdc` bench, not the 0.7 ns of a normal decision.

## Tests

`tests/test_rtl.py` runs the Icarus testbenches in `tests/rtl/` with `iverilog -g2012` and fails on any mismatch, or when Icarus is missing.

| testbench | covers |
|---|---|
| `tb_decode` | every thermometer code, bubbles, saturation with and without slip memory, the slip count paired with the code of its own window, falling-edge capture and rising-edge decode, reset value |
| `tb_patterns` | in TRACK on written counts (kp 109): all 256 `tdc_q` patterns in both gears give exactly one code, their count of ones, on the second edge after the sample, with `fine` exact against an integer model and within d codes' steps of every thermometer code d bits away; 96 late bits, unknown at the falling edge, settle to either level and give the code of one of them |
| `tb_filter` | known steps of both signs in both gears (acquisition factors 4 and 16), saturated codes, clamps at 0 and 2047, the one-cycle lag of the integrator, 400 random updates against an integer model |
| `tb_lock` | 31 and 32 good samples, a bad sample restarting the count, 3 and 4 saturated samples, relock with `lock_lost` held, a clear dropping lock with no loss and restarting the count |
| `tb_gear` | the in-range exit, an optional bound in samples, restarts and standby, listed in the note on saturated codes, slips and the acquisition gear |
| `tb_regs`, `tb_arith`, `tb_kp`, `tb_ctrl`, `tb_ratio`, `tb_reset` | registers, arithmetic, sequence, DIV_N writes and reset, listed in the note on the sequencer |
| `tb_cosim` | wrapper bit mapping, the register writes from the settings file, and a missing file, an unknown line or a bad number |
