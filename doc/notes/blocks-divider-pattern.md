# Blocks bench: DCO period that never settled at fast

The `blocks` bench failed at fast because the start run at the 600 MHz lock code (N = 6) never came within 0.1 % of its steady period. After the first five periods the period kept stepping by about 2.5 ps (0.15 %) from one cycle to the next, in a pattern that repeats every six DCO periods.

## Cause

The divider loads `dco_clk` differently in each state of its count, so the DCO period follows the count at N = 6. The bench took the steady period as the mean of the last four periods and required each of them to lie within 0.1 % of it, which a pattern of six periods cannot meet.

## Fix

The steady period is now the mean over the last divider cycle of the run (N periods), and the band about it is the spread of that cycle widened by 0.1 %. The cycle before it must still agree within 0.1 %, so a period that drifts still fails the run.
