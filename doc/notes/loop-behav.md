# Behavioural loop around the control RTL

Bench `loop_behav` (`benches/loop_behav.sp`) closes the loop in ngspice around the real RTL, co-simulated through `d_cosim`, before any transistor run. It settles the signs, gains and latency of the loop. It is also the form of the settling run that the specification allows in place of the transistor loop at a corner that runs too long, once its parameters come from the block benches of that corner. Every block other than the logic is an XSPICE model, so the figures do not depend on the corner.

## Models

- DCO: `d_osc` with f(fine) = f0 + K_DCO (fine - fine0) at one band. It is held with its phase frozen until `dco_start` rises, and then starts with a rising edge.
- Start retimer: a `d_dff` clocked by the reference, so `dco_start` follows `dco_start_req` on the next reference edge.
- Divider: `d_fdiv` with N = 10. Its first rising edge follows the first DCO edge.
- TDC: `div_clk` runs through `d_buffer` stages of delay tau, and tap k is taken at (k + 1/2) tau. Eight `d_dff` sample the taps on the reference delayed by four stages, so the count of ones is 4 at zero phase error and grows when the feedback edge leads.
- Reference: a 100 MHz pulse source with 1 ps edges, switched at `t_step` to a copy delayed by 2 tau, which is the phase step. The short edges keep each bridge crossing on the source's own breakpoint, so the time step adds no jitter to the reference.

Every bridge, flop, buffer and the co-simulation have explicit delays and edges of 10 ps, except the TDC stages, which have tau.

| parameter | value | meaning |
|---|---|---|
| `f0`, `fine0` | 1 GHz, 1024.3 | DCO frequency at code `fine0`, the ideal code |
| `kdco` | 120 kHz | K_DCO per tracking LSB (1.2e-4 of 1 GHz) |
| `tau` | 25 ps | TDC step |
| `c_ring`, `c_low`, `c_high` | 146, 232, 280 | counts that the ring and the DCO at fine 256 and 1792 give, written with `cal_override` |
| `fine_preset`, `band_preset` | 1030, 8 | written to FINE_OVR and BAND_OVR, 5.7 LSB above the ideal code |
| `bias_wait` | 8 | written to BIAS_WAIT after CTRL, so BIAS ends on that write |
| `n_step`, `n_stop` | 200, 265 | reference cycles to the phase step and to the end of the run |
| `settle_band` | 0.75 | settling band in units of tau |

The RTL computes Kp from the counts, 164 (2.56 tracking LSB per TDC step) at these values against 2.60 from alpha tau f0 / (K_DCO T_ref) with alpha = 0.125. The loop bench no longer uses this deck, and its settling run is the real-number model with the parameters measured on the transistor blocks at its corner. The register writes take the first 19 cycles after the reset release and KP another 33, so the DCO starts about 55 cycles after the release. The phase step comes at cycle 200, because the loop must be in lock when the step comes, and the settling run of the loop bench uses the same cycle.

## Figures

The phase error of each reference cycle is the time of the feedback edge minus the time of the reference edge, so a lagging feedback clock gives a positive error (the opposite sign of the TDC error).

| figure | meaning |
|---|---|
| `lock` | 1 when `lock` rose, stayed high to the end and `lock_lost` never rose |
| `request_edge` | reference edges from the reset release to the one on which `dco_start_req` rose |
| `lock_cycle` | reference cycles from the rise of `dco_start` to the rise of `lock` |
| `settle_ns` | from the first reference edge after the step to the first edge after which the error stays within 0.75 tau |
| `phase_error_ps` | mean phase error over the last 10 reference cycles |
| `fine_final` | fine code at the end of the run |
| `f_out_mhz` | DCO frequency over the last 10 reference cycles |

`settle_ns` is not printed when the error is still outside the band at the end of the run. The band is the dead zone of the TDC (tau/2) with a quarter step added for the limit cycle, which overshoots the dead zone by the drift of the cycles before a correction lands.

## Results

Bench `loop_behav`, run by `signoff sim signoff/igla.toml loop_behav --corner tt` (the corners are identical, since no transistor is simulated), behavioural models around the RTL, with Kp computed by the RTL from the written counts:

| figure | value |
|---|---|
| `request_edge` | 55 |
| `lock` | 1 |
| `lock_cycle` | 33 |
| `settle_ns` | 80 |
| `phase_error_ps` | 9.5 |
| `fine_final` | 1024 |
| `f_out_mhz` | 999.96 |

The description below and the variations come from the first form of the bench, in which Kp was written directly as 167 and the phase step came at cycle 90. The first form gave `settle_ns` 70 with the other figures unchanged.

Counted from the start of the DCO, the first sample used by the filter (cycle 1) shows the feedback clock 33 ps late. The acquisition gear raises `fine` to 1040, the error crosses zero by cycle 4 and reaches 28 ps early at cycle 6, and by cycle 12 it is back within 3 ps with `fine` at 1026. From there it moves in the limit cycle described below, between -14 and +4 ps up to the step. No sample used by the filter leaves codes 3 to 5, so `lock` is asserted on the 32nd sample, at cycle 33.

The phase step moves the feedback edge 45 ps early. `fine` drops by 5 codes one cycle later, and the error then shrinks by about 6 ps a cycle (alpha times 2 tau). It is inside 0.75 tau (18.75 ps) after 7 cycles and inside the dead zone after 8, and it does not cross zero afterwards by more than the limit cycle, so the step shows no overshoot. `lock` stays high through the step.

In steady state `fine` sits at 1024, 0.3 LSB below the ideal code, so the feedback edge drifts later by 0.36 ps a cycle until a code of 3 kicks it back. The error therefore ramps from -11 to +11 ps over the last 50 cycles of the run, which is the expected limit cycle of the DAC step and not a loop offset. `phase_error_ps` is the mean of the last 10 cycles of that ramp.

## Variations

The first form of the deck was run by hand outside signoff with one parameter changed. `kp` followed `tau` and `kdco` in each run.

| change | `lock_cycle` | `settle_ns` | `phase_error_ps` |
|---|---|---|---|
| none | 33 | 70 | 9.5 |
| `fine_preset` 980 (44 LSB low) | 37 | 50 | 11.1 |
| `fine_preset` 1060 (36 LSB high) | 39 | 70 | 8.5 |
| `fine_preset` 1124 (100 LSB high) | 49 | 70 | 10.4 |
| `tau` 15 ps | 41 | 50 | 7.0 |
| `tau` 35 ps | 33 | 60 | 16.1 |
| `kdco` 80 kHz | 33 | 60 | 10.7 |
| `kdco` 180 kHz | 40 | 70 | 10.5 |

Each run asserted `lock` and held it to the end.
