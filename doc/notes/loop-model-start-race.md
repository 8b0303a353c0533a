# Model start one reference cycle early

The first comparison of the 2 tau step at tt gave `model_error_pct` 37 %, and the model's response ran one cycle ahead of the transistors'. A trace of the model showed that its `run` rose one reference edge after the first feedback edge, where the transistor deck had it on that edge. The model's logic raises `dco_start_req` at the `ref_clk` edge itself, and `ref_tdc` follows `ref_clk` by 84 ps at tt, so the retimer model took the request on the same edge and started the DCO one cycle early. This is the race that the co-simulation met before (see the note on the start request racing the retimer), where the logic's outputs now change 0.5 ns after `ref_clk`.

Fix in the loop bench's model runs (`benches/loop_model.sv`): when the request rises less than the `ref_clk` to `ref_tdc` skew before the retimer's edge, the retimer's extra delay is set to one reference period, so the DCO starts on the following edge as on silicon. The start then matches the transistor deck edge for edge. The model itself still starts early in its own cases, and it needs an output delay on the logic to match.
