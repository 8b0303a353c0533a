# Slip memory that took a fast crossing for a slip

The loop bench's settling run at the fast corner ran away. The TDC step there is 20 ps, so the line spans only ±80 ps, and in the acquisition gear the phase moved 146 ps in one cycle: from an in-range code (3) straight to code 8. The decoder gave every saturated code the sign of the last in-range error, so code 8 counted as -8, the filter raised the code further, and the phase slid away at 148 ps a cycle.

Fix: only a jump straight from one saturated end to the other is a slip. A saturated code that follows an in-range code takes its own sign, and one that follows a saturated code keeps the sign used for that one. The settling runs at tt, slow and fast then all locked (cycles 43, 50 and 62 after the start). `tests/rtl/tb_decode.sv` checks both cases.
