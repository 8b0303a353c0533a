# Start request racing the retimer in co-simulation

In the first transistor checks of the loop bench the DCO started one reference cycle early, on the same edge at which the logic raised `dco_start_req`. The co-simulated RTL changed its outputs 10 ps after `ref_clk`, which is earlier than `ref_tdc` reaches the start retimer, so the retimer sampled the new request on the edge that made it. On silicon the clock tree and clock-to-q put the request 0.4 to 1.1 ns after the edge.

Fix: the co-simulation model of the logic now has an output delay of 0.5 ns, so the request is first seen on the following reference edge, as on silicon.
