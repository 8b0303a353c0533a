# Slip decision: phase held at the window edge

The first version of the slip decision gave a saturated code its own sign whenever the net slip count was zero. We ran it in a behavioural cycle model of the loop (Icarus, outside the tree) with the real decode, gear, filter and lock detector, a divider whose high time was 60 % of its period, and a DCO a few percent slow at the preset code. It did not lock.

The lag grew past the low time of `div_clk`, so the TDC saw the previous pulse still high and read code 8, which counts as a lead. At half a period the window lost its edge, the count went to -1 and the filter pulled the DCO up. The phase then came back across the window edge, the count returned to 0, and code 8 took its positive sign again. The phase stayed at the window edge with the count moving between 0 and -1, and the integrator made no net progress.

Fix: after a slip the decode keeps the side of the last nonzero count until a saturated code agrees with it (code 0 on the lagging side) or an in-range code arrives. The same model then locked in every case we ran, with high times of 40 to 70 % and frequency errors up to 5 % at the preset code. `tests/rtl/tb_decode.sv` covers the kept side on both sides and its release.
