# Behavioural loop with the wrong sign

To confirm that the sign of the loop is set by the design and not by chance, we ran the behavioural loop deck once in scratch with the DCO gain inverted (f falling with the fine code) and everything else unchanged. The start leaves the feedback clock 47 ps late, and the filter raises `fine`, which now slows the DCO further.

| reference cycle | `fine` | phase error (ps, late) |
|---|---|---|
| 1 | 1030 | 47 |
| 5 | 1119 | 171 |
| 10 | 1164 | 845 |
| 20 | 1269 | 3,169 |
| 40 | 1231 | 8,851 |
| 80 | 1205 | 18,357 |
| 120 | 1256 | 28,769 |

The feedback clock slips about one DCO cycle every four reference cycles. Once the error is larger than the high time of `div_clk`, the TDC code wraps through the in-range codes, so `fine` wanders between 1200 and 1270 (about 975 MHz) instead of running to the end of the DAC. `lock` never rose. The run also loses feedback edges against the reference count, so the bench's own measures of the last cycles fail and the run is void under signoff, which flags the wrong sign on its own.

With the sign as designed, the same deck locks on cycle 33 (see the note on the behavioural loop).
