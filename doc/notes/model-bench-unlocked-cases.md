# The model bench stopped when the loop did not lock

## What happened
With the planted DAC fault (bit 7 drawn with the weight of bit 6) the model bench exited with an error at every corner in the whole signoff run on commit 73251f0, instead of printing its figures. At tt and slow it stopped in the noise budget: the plain cold start at N = 6 never locked, so it printed no locked codes (`div_n`, `band`, `fine`), and the budget read them anyway. At fast it stopped earlier, in the block characterisation: the span from fine 895 to 903, below the tracking carry at 904, held the faulted bit 7's fall of 63 codes, so it defined no tracking LSB. Signoff counts a fault only when a row goes from pass to fail, so the fault was not caught.

## Cause
Both steps assumed a loop or a DCO that works: the noise budget took every plain cold start as locked, and the carry measurement took its one reference span as rising.

## Fix
- The noise budget uses only the cold starts that locked; when one of N = 6 and 10 did not lock, no jitter figure is printed and the bench says why (the jitter row then has no value, which fails). A locked case that lacks its codes still stops the bench.
- Tracking carries are measured as a group (`carry_steps`): a carry whose span below does not rise takes the LSB of the nearest carry whose span does; when none rises the measurement fails.
- The clean design's figures do not change, since all its spans rise.

## Result
On a patched copy of commit 64a0ed6 the bench finished at every corner and counted 37, 34 and 50 failed checks at tt, slow and fast (`signoff sim ... model`, schematic). The fault's entry is aimed at that row (`model_checks`). Tests: `tests/test_model_benches.py` and `tests/test_measure_blocks.py`.
