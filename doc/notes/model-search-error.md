# Model: the error references raise err_cal, not err_search

Both error reference cases fail on the hand-made typical parameters. At 40 MHz with N = 6 and at 166 MHz with N = 10 the sequencer stops in HALT with `err_cal` set, and `err_search` never rises.

## Cause

The ring is counted against the reference, so its count moves with the reference frequency. At typical it is 335 at 40 MHz and 81 at 166 MHz, while the sequencer accepts 87 to 293. CAL finishes during GAIN, its error halts the sequencer, and the span check that would raise `err_search` is never reached.

## Fix

Not in the model. The sequencer must decide the search error before a ring count out of its window can halt it, or raise both bits. The cases stay as they are and fail until then.
