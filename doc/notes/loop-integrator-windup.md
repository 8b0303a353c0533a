# Integrator wind-up on saturated codes

The loop bench's settling run at tt (behavioural DCO and divider fitted to the blocks at that corner, real RTL) started with the first feedback edge 0.37 ns late, which is 14 TDC steps and saturates the code. The filter integrated the saturated error at ±8 in the acquisition gear, so the frequency error kept growing while the phase was out of range. When the phase came back it crossed the whole line in one cycle (code 0 to code 8), the slip memory took that for a slipped cycle and kept the old sign, and the DCO ran away until the fine code reached 752 and the phase error 17 ns.

Fix: a saturated code drives the proportional path with ±8 and leaves the integrator alone. The proportional path alone moves the phase by at most 4 steps a cycle in the acquisition gear, so the phase always passes through codes 1 to 7 on its way back. The same run then locked 44 cycles after the start and settled the 2 tau step in 80 ns. The directed filter test (`tests/rtl/tb_filter.sv`) checks that a saturated code leaves the integrator unchanged.
