# Loop bench: model comparison started one reference edge early at slow

At slow the loop bench gave `lock = 0` with the reason "start offset 0.0140949 ns cannot be reached", although the transistor check itself passed. The comparison run's first error read 10006.3 ps, and its step response ran one cycle behind the transistors', so `model_error_pct` read 81.0 %.

## Cause

The comparison run placed the model's first feedback edge at the check's measured lag by shortening the DCO start delay and then the retimer delay, each down to zero. At slow the model's natural lag lay further from 14 ps than the two delays could take back. The run then put the remainder into the retimer's extra delay, which already held one reference period (the hold that keeps the model's start request off the edge that raised it). The DCO started just ahead of the next `ref_tdc` edge instead of just after it, so the bench's edge record began one reference edge early. The check that reported the failure also left the hold out of its sum.

## Fix

The comparison run (`benches/loop_model.sv`) now leaves the start delays alone and moves the reference instead, as the transistor check moves its own. At the DCO start it computes the time of the first feedback edge from the DCO model and the divider latency, and delays every reference edge after the one that fired the retimer by whatever places that feedback edge `offset_s` after the next `ref_tdc` edge. Any lag is then reached, early or late, and the shift is printed as `ref_shift_s`. A shift beyond half a reference period still fails the run.
