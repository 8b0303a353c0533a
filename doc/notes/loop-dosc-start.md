# Behavioural loop: d_osc stuck high after a held start

In the first hand run of the behavioural loop deck the divider never produced an edge, and the filter, reading code 0 on every cycle, drove `fine` up to 1378. The DCO model was a `d_osc` held at 1 Hz by its control input until `dco_start`, with `init_phase=175` so that the first edge would follow the start within a few picoseconds. With that phase the model set its output high at time 0 and, once released, kept predicting the next edges without ever scheduling the falling one, so `dco_clk` stayed high.

A small deck with the model alone showed that `init_phase=0` works. The oscillator then rises as soon as it is released and runs at the commanded frequency, and `d_fdiv` gives its first edge on the first DCO edge. The bench now uses `init_phase=0`.
