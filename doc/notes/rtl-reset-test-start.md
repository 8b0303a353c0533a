# Reset test: unknown state hidden by the first clock edge

The planted fault of the reset test (out_en without a reset value) first gave `reset_unknowns = 0`. The testbench set rst_n to 0 in its declaration, which Icarus applies before any process runs, so no negative edge reached the reset synchroniser. The first rising edge of ref_clk then found the sequencer with an unknown state and an unknown reset. The default branch of the state case sent it to IDLE and wrote 0 to out_en, which hid the missing reset value.

The testbench now drives rst_n from unknown to 0 at 1 ns, before the first clock edge, as a power-on reset does. Every flop is then reset asynchronously, and the planted fault gives `reset_unknowns = 1` with out_en named. The good design still gives 0.
