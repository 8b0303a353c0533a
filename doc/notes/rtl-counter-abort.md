# Counters: window cut short by a restart

A window that is cut short (IDLE or STANDBY during SEARCH or GAIN) stops the DCO, so the counting domain never returns its done flag and the counter waits for its 32-cycle time-out. With BIAS_WAIT at 1 and the sequencer enabled again at once, the next search window opened while the counter still waited. The time-out then reset the counting domain in the middle of that window, and the counter opened again for the rest of it. The first trial band read 16 edges instead of 34, so the search ended one band too slow (band 7 instead of 8 in the test).

The counter now gives a `busy` output, and the sequencer holds each window in its STOP step, and the ring window in its off step, until the counter is idle. The test stops the search halfway through its first window, starts it again with a one-cycle BIAS and checks the band and the counts.
