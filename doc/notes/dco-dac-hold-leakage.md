# DCO DAC: held gates drooped in a long standby

The finger gates `vb` (about 68 pF) and the base gate `vbase` (about 6 pF) are held on their own capacitance through standby, so that a wake starts the DCO on the gates it stopped on. A relock after a standby of a few milliseconds missed 3 us at slow, while every relock case of the model held standby for about 1 us and `dac_wake` for 3 us.

## Cause

At 105 C the junctions of the switches on the held nodes leak, and the gates fall by a few uV every microsecond. Operating points at slow with the gates forced (scratch decks, schematic of commit d9acd67) gave 79 pA out of `vb` and 10.9 pA out of `vbase`, of which 19 and 2.5 pA were the simulator's gmin of 1 pS across each junction. `MFAST` and `MDUMMY` (8 devices each) took 38 and 37 pA of `vb`, and `MFASTB` and `MLINKB` 4.4 and 2.2 pA of `vbase`'s. At 27 and -40 C the junctions leak almost nothing and gmin is most of what is left. A mirror gate on a capacitor leaks with no bound, so no size of capacitor or switch holds it for a standby of any length.

## Fault shown

The block characterisation of the model bench runs the DCO at the loop's lock code, takes it into a long standby as the sequencer does and wakes it as WAKE and START do, and the model's relocks take the measured error of each reference cycle after the wake (`wake_loss` row). On commit 53c8d91, with a standby of 3.93 ms and no refresh, at slow (`signoff sim signoff/igla.toml model --corner slow`, run beside other jobs, so the bench passed its 90-minute limit in the noise budget after its cases had run) the wake lay 1.92 % below the frequency before the standby (`vb` 4.75 mV and `vbase` 5.30 mV lower), and all 40 relocks after -1 % drift failed, the worst at 5.1 us. Scratch decks with the default gmin gave -0.66 % after 1 ms and -1.96 % after 3 ms at slow, as in the first report.

## Attempts

- A shorter enable delay (`RD` of 90 um, so that `en_late` came 0.20, 0.30 and 0.17 us after `dco_en` at tt, slow and fast) closed the fast-charge switches for the last 50 to 150 ns before a wake's start. With the diode loop loaded by the 68 pF of the fingers, the gates moved too slowly, and the wake after 3 ms at slow still lay 0.45 % low. A full discharge would need more than a microsecond, which the relock at fast cannot give (its worst case already takes 2.8 to 3.0 us).
- A refresh in standby that ended with the fast-charge switches closed left `vbase` 235 uV (tt) and 371 uV (fast) low, 0.1 to 0.2 % of f, because `MEN`, `MBOFF` and `MUOFF` let the bias path and the diodes go on the same edge as `dco_en`, while `MFASTB` and `MFAST` opened two gates later. At fast that alone would take the relock past 3 us (model relocks with the committed fast parameters and a wake 0.1 % low: 3.05 us).

## Fix

- While codes are kept, STANDBY turns the bias and the DAC on, with the DCO stopped, for the last 160 of every 65536 reference cycles (655 us). The DAC's fast-charge switches close about 0.6 to 1.1 us into each refresh, and the gates return to the diodes' values, so the gates never droop for more than one period, whatever the length of the standby.
- In the DAC, `keep = dco_en or fast` holds `MEN` and the copy `MROFF`, and `drop = not keep` drives `MBOFF`, `MUOFF`, `MXOFF` and `MSFON`, so the diodes and the bias path let go only once the fast-charge switches are open.
- The wake deck sets gmin to 1e-15 S, since the simulator's conductance would otherwise drain the held gates at 27 and -40 C, where the junctions do not.

With both, the deck of the characterisation at the lock codes of the first report (band 3 fine 1060, band 0 fine 1258, band 8 fine 897), run alone at each corner on the schematic of the working tree after commit 53c8d91, found `vb` and `vbase` at the wake's start 105 and -46 uV from their values before the standby at tt, -758 and -909 uV at slow and +40 and -36 uV at fast. The slow corner's wake lay 0.27 to 0.34 % below the frequency before the standby, a period's droop. After a standby of 20 us or less the wake's cycles lie within about 100 ppm of one another, but after the long standby they scatter by 300 to 800 ppm from cycle to cycle at tt and fast, with single DCO periods 5 to 8 ps off (with and without the refresh, and with gear integration too). In the fast corner's run `vp`, `vn`, the dump node, the finger sources and both gates lay within 0.1 mV of their values before the standby, with the same ripple, and the divider counted ten, so the scatter is read as the simulator's step control rather than the ring's, and the model takes the cycles as measured. Model relocks with those cycles and the committed fast and slow parameter sets took at most 2.91 and 2.01 us.

The characterisation's wake comes just before the second refresh (a standby of 1.31 ms) with five reference cycles before the standby. At slow, with the lock code of the first report, the same deck just before the sixth refresh (3.93 ms) and just before the second gave the same cycles within 50 ppm, and the loss of cycles 3 to 10 was 3,278 and 3,299 ppm; the shorter standby and the three fewer cycles before it cut the run from 442 to 346 CPU-seconds at slow, with a loss of 3,243 ppm (scratch runs of the deck alone, schematic, working tree after commit 79f5cff). The CI run of commit 79f5cff, with the longer standby, did not end within CI's 120 minutes.

In the CI run of commit 75842bd (`wake_loss`, transistors with the extracted TDC core) the wake's largest error over cycles 3 to 10 was 187, 3264 and 213 ppm at tt, slow and fast (cycle 3: -69, -3230 and -62 ppm), and the model's relocks after 1 % drift, every one of them on that wake, took at most 2.06, 1.98 and 2.68 us.
