# Model: the error references raise err_cal, not err_search

Both error reference cases fail on the hand-made typical parameters. At 40 MHz with N = 6 and at 166 MHz with N = 10 the sequencer stops in HALT with `err_cal` set, and `err_search` never rises.

## Cause

The ring is counted against the reference, so its count moves with the reference frequency. At typical it is 335 at 40 MHz and 81 at 166 MHz, while the sequencer accepts 87 to 293. CAL finishes during GAIN, its error halts the sequencer, and the span check that would raise `err_search` is never reached.

## Fix

The sequencer no longer halts on `err_cal` during SEARCH and GAIN. It judges the span first when the search ends, raises `err_search` and halts if the target lies outside, and only then halts on a ring count out of its window. A reference far off therefore raises `err_search`, and `err_cal` too where the count left its window, and a dead ring with a good reference still raises `err_cal` alone. The logic bench's error cases pass at all three corners since.
