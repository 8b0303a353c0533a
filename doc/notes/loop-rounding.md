# Behavioural loop: limit cycle grew with a truncated fine code

After the filter was restructured for timing, the first version truncated `fine` instead of rounding it, to keep an adder out of the candidate paths. Bench `loop_behav` at tt still locked on cycle 33, but `settle_ns` went from 70 to 320. `fine` then settled at 1023 and 1025 around the ideal code of 1024.3, so the DAC offset reached 1.3 LSB, the phase drifted 1.6 ps a cycle, and the limit cycle reached 16.4 ps, outside the settling band of that time (0.6 tau).

The integrator register now holds the integrator plus half a fine LSB, so truncating it rounds to nearest at no cost in the path. `fine` settles at 1024 and `settle_ns` is 70 again.
