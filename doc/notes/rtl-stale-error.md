# Sequencer: err_cal left set in IDLE

The register test wrote CTRL with enable cleared and cal_override set while the sequencer was in SEARCH. On the next edge the calibration logic still saw SEARCH, took the written ring count of 0 and raised err_cal, and the sequencer went to IDLE with the error set. The error then stayed until the next start, although nothing had run.

Both error bits are now cleared in IDLE. err_cal is cleared by the calibration logic in IDLE and BIAS, and err_search when HALT is left for IDLE, so an error stays visible in HALT until the sequencer is disabled.
