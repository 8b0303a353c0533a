# Logic: a late TDC bit at the one-hot capture

## What was seen

A StrongARM stage of the TDC within about 1 ps of its threshold can change its bit up to 5.2 ns after the reference edge (note on code bits that settled late). The logic took the TDC code on the falling edge of `ref_clk`, 5 ns after that edge, with the count of ones and its one-hot form ahead of the capture flops. With the duty cycle and the clock tree the capture window spans 4.9 to 6.0 ns, so the late change falls inside it.

A late bit moves the count by one, which changes two one-hot bits at once. Each of the two capture flops settles on its own, so the register can hold no code or two codes. The filter ORs the candidates of the codes it holds, and an RTL run gave fine 0 for no code and 2046 for codes 4 and 5 together, a swing across the whole fine span for one cycle. In lock the phase sits near a threshold in a few percent of cycles.

## Fix

The raw `tdc_q` bits are captured on the falling edge and copied into a second stage on the next rising edge, and the count of ones is taken from the second stage. A first-stage flop caught by the late bit has the half cycle until the rising edge to settle (at least 2 ns at ss is required, and the path between the stages carries no logic). It settles to the bit's earlier or later level, and the second stage then holds one of the 256 patterns, each of which gives exactly one code: the code before the late change or the one after it.

The second stage adds one reference cycle of latency. The code of reference edge k now moves `fine` on edge k + 2, and the decode, gear, filter and lock detector run on `run` delayed by one cycle. The slip count of a window now reaches the rising edge together with the code of the same window, so the sign memory pairs them directly and no longer delays the code by a cycle. The loop gain alpha was lowered from 0.125 to 0.1025 for the extra latency (section on Kp in the note on the sequencer), and the acquisition gear was retuned (note on acquisition with two cycles of latency).

## Check

`tests/rtl/tb_patterns.sv` runs in TRACK on written counts and feeds all 256 patterns in both gears, then 96 late bits that are unknown (x) at the falling edge. In simulation the first stage settles an unknown bit to a random level, which stands for the flop's resolution. The logic bench runs the testbench beside the reset test.

On the RTL before the fix the same testbench gave 2318 failed checks. Static patterns gave one code each, but a cycle early. Every late bit gave an unknown one-hot code (the simulator's form of no code or two) and an unknown `fine`.
