# Output buffer: slow edges with one output stage

The first cut drove `CLK_OUT` from a single `clkinv_16` after `clkinv_1` and `clkinv_4`. Bench `outbuf` at the slow corner gave a 186 ps rising edge into 200 fF, close to a fifth of the 1 ns period.

The output stage is now two `clkinv_16` in parallel, driven by `clkinv_2` and `clkinv_8`. The slowest edge at the slow corner is 120 ps, and the power at tt went from 0.94 to 1.15 mW.

The same slow run also printed a negative fall time, because the measure started at a fixed time that fell inside a falling edge. The bench now takes both edges from a pulse counted back from the end of the run.
