# Model: start edges that survived a clear

Two model faults made the first cold starts lock late or not at all.

- The retimer scheduled its rise with a transport delay. When `dco_start_req` fell between the `ref_tdc` edge and the end of that delay, the clear came first and the pending rise then restarted the DCO for one cycle. The cell is a `dfrtp` whose reset is the request, so no such pulse exists. Each rise now carries a count of clears and is dropped when a clear came after it.
- The divider scheduled each `div_clk` edge after its latency in the same way. An edge still in flight when `div_rst` rose set `div_clk` high during reset, so the first edge after release was no rising edge and the feedback came one reference period late. Edges in flight are now dropped on reset in the same way.

After both fixes the start offset of the cold start at N = 10 reads 0.77 ns on the hand-made typical set, which matches the delays it is built from.
