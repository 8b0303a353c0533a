# Loop bench time

In the CI run the loop bench took 39 to 53 minutes a corner (2,350 to 2,560 CPU-seconds), against about 25 minutes that CI allows a bench. About 1,300 CPU-seconds went to the block characterisation and 1,050 to the two transistor runs, which ran one after the other behind it.

## Changes

- The characterisation is lean for this bench. The points about the N = 6 lock code, their carries and their start at a second code are left out, and only the start run at N = 6 stays, for the divider's first edge.
- The first transistor run needs only the band table and the ring, so it runs on the worker that ran the TDC, beside the DCO transient and the points about the lock code. It no longer waits for the whole characterisation.
- The DCO transient run (about 180 to 240 CPU-seconds) was added to the characterisation, on the other worker.

The bench still runs at most two ngspice processes at once. The check (ten reference cycles on transistors after 55 cycles of register writes, BIAS and KP) stays as it was, since every figure of the comparison needs its cycles.

## Results

Runs `signoff sim signoff/igla.toml loop --corner CORNER --out build/loop_CORNER` on this machine, beside other work:

| part | tt | slow | fast |
|---|---|---|---|
| characterisation with the first run, wall (min) | 11.2 | 10.5 | 16.3 |
| check, wall (min) | 15.4 | 11.3 | 15.4 |
| whole bench, wall (min) | 26.7 | 21.8 | 31.7 |
| whole bench (CPU-seconds) | 2,176 | 1,820 | 2,745 |
| band sweeps (CPU-seconds) | 417 | 330 | 771 |
| first run, check (CPU-seconds) | 317, 916 | 317, 677 | 448, 918 |

The fast corner is the longest, because its band sweeps run every point at 50 steps of a DCO period that reaches 2 GHz, and its check costs a third more than at slow. Neither tt nor fast fits 25 minutes yet. The model bench still runs the whole characterisation and was not changed.
