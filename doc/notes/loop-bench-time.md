# Loop bench time

In the CI run the loop bench took 39 to 53 minutes a corner (2,350 to 2,560 CPU-seconds), against about 25 minutes that CI allows a bench. About 1,300 CPU-seconds went to the block characterisation and 1,050 to the two transistor runs, which ran one after the other behind it.

## Changes

- The characterisation is lean for this bench. The points about the N = 6 lock code, their carries and their start at a second code are left out, and only the start run at N = 6 stays, for the divider's first edge.
- The first transistor run needs only the band table and the ring, so it runs on the worker that ran the TDC, beside the DCO transient and the points about the lock code. It no longer waits for the whole characterisation.
- The DCO transient run was added to the characterisation, on the other worker.
- The transistor runs load their registers at the reset release instead of writing them over the bus. The bias wait is kept at 52 cycles, because a shorter one moves the DCO's start frequency by over 1 % (note on the bias wait of the loop bench), so the DCO still starts on reference edge 55.

The bench now runs at most three ngspice processes at once, and takes the block runs that the model bench makes at the same corner from it (note on the CI time with the drawn TDC core). The check (ten reference cycles on transistors after 55 cycles of BIAS and KP) keeps every cycle that the comparison needs.

## Where the time goes

With the extracted TDC core and the DCO started on reference edge 190 (BIAS now adds 96 cycles after a cold enable for the DAC's gates), the cycles before the start are the larger part of each transistor run. In the first run of the CI run of commit 4897ab1 at tt they took 23,650 of 33,430 time points, about 128 a cycle, most of them within 1 ns of a reference edge. The first 40 cycles of that deck alone on this machine took 129 CPU-seconds (5,067 accepted and 1,416 rejected time points, 5.2 Newton iterations each, 8,009 equations); with the longest step before the start raised from 0.5 ns to 2 or 5 ns they took 145 and 142 CPU-seconds with 5 % fewer points, so the step stays at 0.5 ns.

In the older runs below, the cycles before the DCO start were cheap. The time step may grow to 0.5 ns there, and the first run's 54 cycles before the start took 6,246 of its 15,425 time points, most of them at the reference edges. One such cycle costs about 0.4 CPU-seconds at tt (first runs with 38 and with 54 of them, 57.2 and 63.6 CPU-seconds, under slightly different loads), so the bias wait and KP together cost about 22 CPU-seconds in each transistor run. The paced cycles with the DCO running cost 8 to 10 CPU-seconds each and make up most of the check.

## Results

Runs `signoff sim signoff/igla.toml loop --corner tt` on this machine (schematic, 8 cores shared with other runs at a load of 6 to 8), with CPU and wall time from `/usr/bin/time` around the whole command:

| tree | wall (min) | CPU (s) | characterisation with the first run, wall (s) | check, wall (s) | first run, check (CPU s) |
|---|---|---|---|---|---|
| register writes (commit 1184ae2) | 4.7 | 437 | 165 | 117 | 63.6, 114.3 |
| register loads, same bias wait (commit cc0da47) | 4.7 | 424 | 167 | 112 | 56.2, 110.3 |
| loads on the two-stage TDC capture (commit 89af039) | 5.1 | 398 | 161 | 144 | 58.0, 114.6 |

The first two give the same figures to the last digit. The CI run on fe48e6c gave the same figures at tt in 42.0 minutes and 2,708 CPU-seconds, over six times the CPU time measured here.
