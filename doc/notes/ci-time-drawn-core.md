# CI time with the drawn TDC core

In the CI run of commit d921c8a, the first with the extracted TDC core in every bench, the `model` bench timed out at 60 minutes at every corner and the whole run took 108 minutes. A clean clone on the next machine took 176 minutes. The model bench was still in its block characterisation: its carry run alone took 35 minutes of wall time at tt.

## Cause

The extracted core has 1,070 coupling capacitors, and every run that holds the TDC costs two to three times its schematic time. The machines of these runs were also about five times slower than the one of the 22-minute run on commit 83a9821 (the `bias_start` bench, whose circuits did not change, took 7.7 CPU-minutes at tt against about 1.2 minutes of wall time there). Beside that, signoff gives each command one core, while the model and loop benches run two ngspice processes each, and the TDC core's own run took eight more, so the load stood at about 16 on 8 cores.

CPU time of each run of the block characterisation at tt (`signoff sim signoff/igla.toml blocks --corner tt` on commit d921c8a, beside other runs at a load of 2 to 12):

| run | CPU (s) |
|---|---|
| band table, bands 0 to 7 and 8 to 15 | 284, 306 |
| TDC sweep | 228 |
| DCO transient (start drift and steps) | 668 |
| carries, segment lines late | 940 |
| carries, binary lines late | 509 |
| points about the N = 6 and N = 10 lock codes | 260, 300 |
| total | 3,495 |

Other benches at tt on the same tree, run alone or two to four at a time: `dco` 9.8 CPU-minutes, `bias_start` 7.7, the TDC core's `tdc` bench 8.7, the model's 133 cases 4.1, `dac_carry` 11.6 for 10 samples and `tdc` 60.6 for 10 samples run together. The loop bench's first transistor run took 22 minutes of wall time, 189 of its 193 reference cycles before the DCO starts.

## Attempts

- The model bench with the carry nearest the lock code alone, as the loop bench runs it. The model's 2 tau step then differed from the sampled loop by 32.4 % against its 25 % check at tt, while the same cases on the parameters with every carry gave 13.0 % (`benches/model.py --params` on the `blocks` run above). Every carry's glitch reaches the model, so this was dropped.
- The model bench without the carries with the binary lines late. The model reads the nominal order alone, and its parameter file came out the same to the byte without them. Kept: it saves about 8.5 CPU-minutes a corner.
- The TDC core's run on one core beside the main run, instead of eight of its own. Its three bench runs then go one after another, 26 and 21 minutes at tt and slow under full load.
- The main run with nine runs at once, so that the loop bench at fast would not wait 27 minutes for a `dco` run to end (with eight, signoff starts the benches in the order of the rows). The load stood at 16 to 18, the band table of the model bench took 16 to 27 minutes against 5 alone, and at 53 minutes the model bench at tt was still in its characterisation, short of its 60-minute limit by far less than it had left. That run was stopped.
- The main run with six runs at once: the three `dco` and three `model` runs first (nine processes), then the loop benches.

## Results

The CI run of commit 67ec4f3 (six runs at once, the TDC core's run on one core) took 93.0 minutes on 8 cores. The load stayed at 10 to 13. The `dco` benches took 8.4 to 15.8 minutes, the `model` benches 58.3 and 52.2 minutes at tt and slow, and the one at fast passed its 60-minute limit in its noise runs, so its rows gave no value. The loop benches took 70.8 to 72.9 minutes, about 1,400 CPU-seconds each in the first run and in the check. The TDC core's run passed, with its bench runs at 16 to 20 minutes. The model bench's limit is now 90 minutes, as the loop bench's; the model bench at fast alone on the same tree took 34.6 minutes.

The whole run stays far above the 60 minutes that CI aims at on machines of this speed. The loop bench's two transistor runs, 189 reference cycles each before the DCO starts, and the model bench's characterisation are what is left to cut.

With the wake from held gates in the model bench's characterisation, the CI run of commit 79f5cff did not end within CI's 120 minutes. The wake then came just before the second refresh instead of the sixth and with five cycles before the standby (346 against 442 CPU-seconds at slow), and the model bench runs both ratios' noise budgets at once. The CI run of commit 75842bd took 113.0 minutes (the loop benches ended 92 to 108 minutes in, the one at fast after 88 minutes; scratch runs shared the machine for its last 25 minutes), and that of commit 4897ab1 112.1 minutes and 723 CPU-minutes, with the loop bench at fast stopped at its 90-minute limit in the transistor check. The loop benches start only when a `dco` run ends (10 to 17 minutes in) and are the longest path; their first transistor run and check took 1,499 to 1,956 CPU-seconds each at tt and slow, against about 1,400 in the run of commit 67ec4f3, beside model benches that now run 141 cases and two noise budgets at once.

## Shared block runs

The model and loop benches of a corner made the same block runs twice: both halves of the band table, the TDC sweep, the DCO transient and the points about the N = 10 lock code gave byte-equal decks and outputs in the CI run of commit 4897ab1, about 2,400 CPU-seconds a corner. A block run is now keyed by its name, its deck and the contents of the header, the cells and the block sources that it includes, and runs once in a folder beside the benches' folders of the signoff run (`shared_runs`). A bench that asks for a run that the other has started waits on a file lock and then copies its output files; a run that failed or was stopped is run again by the next bench that asks. A folder outside a signoff run shares nothing, so `signoff sim` of one bench and `make loop` still make every run themselves. The TDC sweep now goes beside both halves of the band table, and the loop bench's first transistor run is queued ahead of the carries, so that it starts as soon as the table and the ring are known.

The CI run of commit 093e0c8 took 90.1 minutes and 593 CPU-minutes (112.1 and 723 before) and ended in SIGNOFF OPEN, with every model and loop figure the same as in the run of commit 4897ab1 and the loop bench at fast locked (model agreement 5.2 %). The model benches took 44 to 54 minutes and the loop benches 68 to 70; each loop bench took the band table, the TDC sweep and the DCO transient from the model bench, and the model bench took the points about the N = 10 lock code from the loop bench. The loop benches' first transistor run started 10 to 17 minutes in, at once, and took 37 minutes of wall time at tt for 1,393 CPU-seconds beside the model benches (load 13 to 16), and the check 33 minutes for 1,950 CPU-seconds (load 6 to 10). The TDC core's bench at tt, on one core beside, took 27.3 minutes in that first half hour, so its time-out is now 45 minutes instead of 30.

A lower priority for the model bench (`nice`) would give the loop bench's first run its whole core, but the model bench also runs the DCO transient that the loop bench's check waits for, which would then end after the first run; it was not tried. The two transistor runs, 190 reference cycles each before the DCO starts, remain the longest path.

The CI run of commit 6394a20, which ran the same decks and gave the same figures, took 111.6 minutes and 744 CPU-minutes on the same machine a few hours later: the loop benches' transistor runs took 11 to 23 % more CPU time and the whole run 25 % more (the loop bench's first run 1,668 to 1,698 CPU-seconds against 1,366 to 1,431, its check 2,083 to 2,288 against 1,874 to 1,951). The `dco` run at fast then took 25.9 minutes of its 30, the loop bench at tt 82.6 of its 90 and the TDC core's bench at tt 34.4 minutes (its runs at tt and slow started together, under `-j 1`) (under the new 45), so the time-outs of the `dco` and loop benches are now 45 and 105 minutes; with the loop benches starting up to 26 minutes in, CI's own 120 minutes is the limit that binds. The run's length lies within about 10 minutes of that limit on such a machine, and the loop bench's transistor runs remain what is left to cut.

