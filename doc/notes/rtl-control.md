# Control logic, first cut

`igla_ctrl` is clocked by `ref_clk` at 100 MHz and is written for sky130_fd_sc_hd. In this cut it starts the DCO and divider on a reference edge, decodes the TDC code, runs the PI filter on the fine code and detects lock. The sequencer, band search, calibration and register block are not written yet, so the band, the fine preset, the gain and the divider ratio come in as ports, and the outputs that the sequencer will own hold their reset values.

| module | file | contents |
|---|---|---|
| `igla_ctrl` | `rtl/igla_ctrl.sv` | top, reset synchroniser, `out_en` |
| `igla_start` | `rtl/igla_start.sv` | start count, `div_rst`, `dco_start_req`, track and gear enables |
| `igla_tdc_decode` | `rtl/igla_tdc_decode.sv` | falling-edge capture, count of ones, saturation, slip memory |
| `igla_pi_filter` | `rtl/igla_pi_filter.sv` | integrator and proportional path, clamps |
| `igla_lock_detect` | `rtl/igla_lock_detect.sv` | lock and sticky `lock_lost` |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | logic clock, rising edge |
| `rst_n` | in | 1 | asynchronous assert, released through two flops |
| `tdc_q` | in | 8 | TDC latches, captured on the falling edge of `ref_clk` |
| `div_n_cfg` | in | 4 | divider ratio, passed to `div_n` |
| `band_preset` | in | 4 | DCO band, passed to `band` |
| `fine_preset` | in | 11 | fine code and integrator value at TRACK entry |
| `kp` | in | 10 | proportional gain in tracking LSB per TDC step, six fractional bits (2.6 is 166) |
| `start_wait` | in | 6 | reference cycles from reset release to the divider release |
| `band` | out | 4 | `band_preset` |
| `fine` | out | 11 | DCO fine code, registered |
| `div_n` | out | 4 | `div_n_cfg` |
| `div_rst` | out | 1 | 1 in reset, falls after `start_wait` cycles |
| `dco_start_req` | out | 1 | rises one cycle after `div_rst` falls |
| `dco_en`, `tdc_en`, `bias_en` | out | 1 | 1 |
| `cal_en`, `err_search`, `err_cal` | out | 1 | 0 |
| `out_en` | out | 1 | rises one cycle after `lock`, then stays high until reset |
| `lock` | out | 1 | lock detect |
| `lock_lost` | out | 1 | sticky loss of lock |

## Start sequence

Edges are the rising edges of `ref_clk` counted from the release of `rst_n` (edge 1 is the first one after it), with S = `start_wait`.

| edge | event |
|---|---|
| 1, 2 | reset synchroniser |
| 3 | `fine` and the integrator take `fine_preset` |
| S + 3 | `div_rst` falls |
| S + 4 | `dco_start_req` rises |
| S + 5 | the TDC's start retimer raises `dco_start`, and the DCO starts |
| S + 6 | TRACK begins, and the TDC sample taken at this edge is the first one used |
| S + 7 | first update of `fine`, in the acquisition gear |
| S + 30 | last of the 24 acquisition updates |

The wait of two cycles between the request and TRACK covers the retimer and the first feedback edge. A divider whose first edge follows the start by anything from one to N DCO cycles puts a feedback edge near edge S + 6, so the filter never sees the empty samples taken before the divider runs.

## Decode

The code is the count of ones in `tdc_q`, so a bubble costs at most one step, and the error is e = code - 4. A positive error means the feedback clock leads, and the filter lowers `fine`. Codes 0 and 8 are saturated and enter the filter with magnitude 8. A saturated code that follows an in-range code takes its own sign (8 is positive). One that follows a saturated code keeps the sign used for that one, since a jump straight between 0 and 8 is a slipped cycle and not a change of sign (`loop-slip-memory.md`). The memory is cleared outside TRACK.

The count is decoded to one-hot ahead of the capture flops, which take it on the falling edge of `ref_clk`, 4 ns after the TDC latches settle. The sample taken at reference edge k therefore changes `fine` on edge k + 1. The slip memory gives two signs, one for code 0 and one for code 8, which are ready from the rising edge on.

## Filter

The integrator I is kept in 11.11 fixed point, so ki = kp / 32 is exact and needs no rounding. With g_p = 4 and g_i = 16 in the acquisition gear (1 and 1 in the tracking gear), the sample of edge k gives

- `fine` = clamp(round(I - g_p * kp * e / 64), 0, 2047) on edge k + 1;
- I = clamp(I - g_i * kp * e / 2048) on edge k + 2, for codes 1 to 7. A saturated code leaves I unchanged, to avoid wind-up while the phase is out of range (`loop-integrator-windup.md`).

Rounding is to nearest, with halves rounded up. I is clamped to 0 at the bottom and to 2047.5 minus one integrator LSB at the top.

Only half a cycle separates the capture from edge k + 1, which leaves room for a select but not for an adder. The filter therefore computes `fine` during the cycle for all nine codes from I, the gear and the slip memory, and the captured one-hot code picks one of them. The integrator step of each sample is registered and reaches I one edge later, so the integrator adder has a full cycle. The proportional path keeps exactly one cycle of latency. The integral path lags by two cycles. Its gain per cycle is beta/alpha = 3 % of the proportional gain, and the lag does not show in the step response of the behavioural loop.

The integrator register holds I plus half a fine LSB, so that the rounding needs no adder of its own. `kp` and 3 `kp` are registered on every edge, so a change of `kp` takes effect after one cycle.

## Lock detector

| condition | action |
|---|---|
| 32 consecutive samples with code 3, 4 or 5 | `lock` asserted on the update of the 32nd |
| 4 consecutive samples with code 0 or 8 while locked | `lock` cleared, `lock_lost` set |
| leaving TRACK | `lock` cleared and the counts restart |

`lock_lost` is cleared only by reset. Saturation before lock does not set it. After a loss the detector can assert `lock` again.

## Synthesis and timing

`yosys -p "read_slang rtl/*.sv; synth -top igla_ctrl"` reads every file without a warning and gives 1,473 generic cells with no latch. Mapped onto the typical sky130_fd_sc_hd Liberty (`dfflibmap` and `abc`, no dont-use list), the logic is 1,094 cells and 8,813 um2, of which 110 are flops. The nine candidate adders account for most of the growth over a design with one adder. The co-simulation wrapper sits in `rtl/` too and is hidden from synthesis by `ifndef SYNTHESIS`.

A quick OpenSTA check of that netlist against the ss_100C_1v60 Liberty (ideal clocks, no wire load, no sizing, `tdc_q` valid 1 ns after the rising edge) gives:

| path | slack (ns) |
|---|---|
| `tdc_q` through the count to the falling-edge capture | +0.1 |
| capture to `fine` (half cycle) | +1.2 |
| worst full-cycle path (`acquire` with a fanout of 60 into the candidate adders) | -1.1 |
| reset synchroniser to the falling-edge flops (recovery) | 0.0 |

The two paths at or below zero both start at a flop with a large fanout and a 2 to 4 ns clock-to-output in this unsized netlist, which buffering in the flow is expected to remove. The stock flow with its slow and fast corners decides the result. Note that `tdc_q` must be constrained from the rising edge of `ref_clk`, because the TDC latches change just after it.

## Tests

`tests/test_rtl.py` runs the Icarus testbenches in `tests/rtl/` with `iverilog -g2012` and fails on any mismatch, or when Icarus is missing.

| testbench | covers |
|---|---|
| `tb_decode` | every thermometer code, bubbles, saturation with and without slip memory, falling-edge capture, reset value |
| `tb_filter` | known steps of both signs in both gears, saturated codes, clamps at 0 and 2047, the one-cycle lag of the integrator, 400 random updates against an integer model |
| `tb_lock` | 31 and 32 good samples, a bad sample restarting the count, 3 and 4 saturated samples, relock with `lock_lost` held |
| `tb_ctrl` | no unknown output in or after reset, start sequence edges, 24 acquisition steps of the integrator, `lock` and `out_en`, loss of lock |
| `tb_cosim` | wrapper bit mapping and settings file, and a missing, short or unknown settings file |
