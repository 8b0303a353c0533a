# TDC: code bits that settled late

## What was seen

In the first mismatch run of the threshold search at tt, sample 6 was rejected by the post script because threshold 4 lay in a gap of 1.67 ps (0.061 LSB), although the deck had closed every gap to 0.85 ps. At that time the deck read the code 3.7 ns after the reference edge and the post script 3.5 ns after it. At -1.80 ps of phase, `tdc_q4` fell 0.55 ns after the edge and rose again 3.6 ns after it, so the two reads disagreed and the deck halved the wrong side of the gap.

Over the rounds of nine mismatch samples and one nominal run at tt, 17 of 4600 bit readings differed between 3.5 ns and 8 ns after the edge. All of them lay within about 1 ps of a threshold. The latest change came 5.2 ns after the edge, when the stages were already being precharged.

## Cause

Close to balance the stage starts to regenerate on the resting levels of its taps, and the edge of `div_clk` then drives its inputs hard the other way (see "TDC: thresholds that depend on the previous code"). When the first decision is weak, the losing output is pulled down slowly through the cross-coupled NMOS and the NAND latch turns over late. When both outputs are still low at the falling clock, the precharge itself decides the latch.

## Fix

The deck and the post script both read the code 8 ns after the reference edge, after the precharge and before the next edge, so they read the code that the latch holds until the next sample. Each round now ends 0.3 ns after that read.

The `tdc` bench now prints the latest change of any code bit after its reference edge over the test cycles of the search, as `late_change_ns` (see "TDC threshold search"). Every test cycle of the search lies within about 0.27 LSB of a threshold, and the closest lie within about 0.5 ps of it. The figure ran from 3.76 to 5.20 ns over the 10 mismatch samples at tt, and it was 4.96, 5.16 and 4.47 ns with nominal devices at tt, slow and fast (schematic, `signoff sim signoff/igla.toml tdc --corner tt --samples 10` and `tdc_nominal --corner tt,slow,fast`, commit b03994f).

The design is not changed here. The logic captures `tdc_q` on the falling edge of `ref_clk`, which is close to the instant at which such a bit still settles, so a code within about 1 ps of a threshold can reach the capture flip-flop while it changes. A stage that commits to its first decision (a latch that ignores the second output once the first has fallen, or a stronger regenerating pair) would remove the late change.

## Stage that commits early

The late change came from the input pair, which stayed on for the whole evaluation. Close to balance the first decision is weak, the taps then swing the other way, and the pair pulls the losing side down until both outputs sit low and the precharge decides. We now cut the pair off after a fixed window. A second tail device in series with the clocked one is gated by `win`, the clock delayed and inverted by three minimum inverters in each stage, and two latch tails gated by `late` (one more inverter) take `xp` and `xn` to ground once the window has closed. From then on the cross-coupled pair finishes the decision alone, so the stage commits to the imbalance it holds at the end of the window.

At tt the window closes 108 ps after the even clock and 118 ps after the odd one, and `late` rises 155 ps after the clock (scratch transient of the `tdc` deck, schematic, commit 917c3c9). A tail of 8 um in place of 4 um and a window of twice the inverter length were also tried. The wider tail moved the odd thresholds 13 ps early, and the longer window left threshold 1 outside the search's reach, so both were dropped.

The window changes the decision time of the even and odd stages by different amounts, so the odd clock driver was resized from 6/3 um to 8/4 um to keep the alternation of the steps small. The latest bit change over the search fell from 4.96, 5.16 and 4.47 ns to 0.62, 0.87 and 0.46 ns at tt, slow and fast, and the DNL was 0.106, 0.121 and 0.137 LSB (`tdc_nominal`, schematic, nominal devices, commit 917c3c9 at tt with the falling edge of `div_clk` 5.2 ns after its rise, and the same circuit at slow and fast with it 5.0 ns after). The logic captures the code on the falling edge of `ref_clk`, about 5 ns after the edge, so a captured bit settled more than 4 ns earlier and the second capture stage keeps its full half cycle for resolution.

On the drawn core, with the line twice as wide and the odd driver set to 10/5 um for the drawn clock spines (see "TDC design"), the latest change over both searches is 1.08, 1.42 and 0.83 ns at tt, slow and fast (extracted, `signoff run signoff/tdc.toml` on commit 6d57e14).
