# DCO DAC: gates held through standby

The finger gates `vb` (about 68 pF in operation) and the base gate `vbase` keep their charge while `dco_en` is low, so that a wake from standby starts the DCO on the gates it stopped on. The finger diode's loop restarts from zero at every wake and needs about 0.5 us, while the sequencer starts the DCO 17 to 32 reference cycles after `dco_en`. Without the hold, that start ran on gates still charging (50,977 ppm of drift over cycles 1 to 19 in `dac_start`).

## Circuit

| device | size | role |
|---|---|---|
| `MLINK` | nfet_01v8 0.84/0.15 um | in series with `RF`, closed by `link` |
| `MLINKB` | nfet_01v8 0.42/0.15 um | in series with the base filter, closed by `link` |
| `MFAST`, `MDUMMY` | 0.84/0.15 and 0.42/0.15 um, 8 devices each | fast charge of `vb`, closed by `fast` |
| `MFASTB`, `MDUMMYB` | 0.84/0.15 and 0.42/0.15 um | fast charge of `vbase`, closed by `fast` |
| `MFOOT` | nfet_01v8 10/0.15 um, 26 devices | source switch of the 2048 fingers |
| `MFOOTD` | 10/0.15 um, 2 devices | source switch of `MUD`, the same drop as `MFOOT` |
| `MFOOTB` | 10/0.15 um, 16 devices | source switch of `MBASE` |
| `MFOOTR` | 10/0.15 um, 2 devices | source switch of `MD` and `MREF`, the same drop as `MFOOTB` |
| `MSFON` | pfet_01v8 4/0.15 um, 4 devices | supply switch of the native follower |
| `CB` | MIM 50 x 50 um, 5 pF | base filter capacitor, with `RB` cut to 2.5 MOhm, for a corner of 8.9 kHz |
| `MCX` | 10/10 um, 8 devices | dominant pole of the finger diode loop |
| `MCATCH` | nfet_01v8 0.84/0.15 um, 4 devices | holds the dump node `vd` at `vp` while `catch` is high |
| `MCATCHS` | nfet_01v8 0.84/0.15 um | holds the servo output at `vp` while `catch` is high |

The control signals are made on the cell from `dco_en`, `dco_start` and the delayed enable `en_late` (about 0.8 us after `dco_en`, reset at once when it falls):

| signal | high when | gate |
|---|---|---|
| `link` | `dco_en` and `en_late` | nor2 of `en_b` and `en_late_b` |
| `fast` | `dco_en` and `en_late` and not `dco_start` | nor3 |
| `en_on` | `dco_en` | inv_4 |
| `catch` | the first 90 ns of `dco_en` | nor2 of `en_b` and a second, 230 kOhm RC |
| `keep` | `dco_en` or `fast` | or2, drives `MEN` and `MROFF` |
| `drop` | not `keep` | nor2, drives `MBOFF`, `MUOFF`, `MXOFF` and `MSFON` |

In standby every switch to the held gates is open and the four source switches are off, so the fingers and `MBASE` draw nothing although their gates stay up. At a wake the source switches close with `dco_en`, and the DCO runs on the held gates from its first cycle. For the first 90 ns `catch` ties the dump node and the servo output to `vp`, until `ibias` has started the servo, so that the dumped fingers stay in saturation and the servo starts near its operating point. The diode loop settles on its own, with only `MUD`, the bleed and `MLINK` on `vb_diode`. Once `en_late` rises, `link` joins the filters to their sources again, and `fast` closes only while the DCO is stopped, never during the TRACK that a wake resumes.

`fast` is gated by `dco_en` as well as by `en_late`, because `dco_start` and `dco_en` fall on the same reference edge at standby entry, and `en_late` follows only after the reset of its RC. Without that term `MFAST` would close for several ns while `MUOFF` pulls `vb_diode` down.

The source switches come in pairs sized to their currents, so that each diode sees the drop of the devices it mirrors (1.37 and 1.38 mV under the fingers and `MUD`, 2.69 and 2.71 mV under `MBASE` and `MD` at tt). The fingers' total current is the same at every code, because each finger is steered and never stopped, so their drop is constant. Every current that settles at a wake (the follower's sink, the bleed, the diode) flows outside the fingers' and `MBASE`'s switches.

In standby the fingers' sources float up to about 0.49 V, and the held `vb` rises with them to about 1.6 V through the gate capacitance. The charge on `vb` is kept, so it returns to its value when the sources are pulled down again at the wake.

## Leakage and refresh

At 105 °C the junctions of the switches on the held nodes leak, and the gates droop. Operating points at slow with the gates forced (schematic of commit d9acd67, gmin 1e-15) gave 60 pA out of `vb` and 8.4 pA out of `vbase`, which with 68 and about 6 pF lower the wake's frequency by about 6 ppm for every microsecond of standby. At 27 and -40 °C the junctions leak almost nothing. A held gate still has no bound on its droop, so while codes are kept the sequencer refreshes the gates: for the last 160 of every 65536 reference cycles of STANDBY it raises `bias_en` and `dco_en` with the DCO stopped, the divider in reset and the TDC off. `fast` closes 0.6 to 1.1 µs into the refresh, once `en_late` has risen, and the diodes take the gates back to their running values. When `dco_en` falls at the end, `keep` holds the bias path and the copy until `fast` has opened, so the refresh ends on the diodes' values. A wake therefore finds gates that have drooped for one period of 655 µs at most, whatever the length of the standby. Each refresh draws about 1.35 mA from VDDA for 1.6 µs at tt (operating point with the DCO stopped), 3.3 µA on average over the period.

The model bench's characterisation measures the wake just before the second refresh of a standby of 1.31 ms, so a whole period after the last refresh, which is the longest that the gates droop in a standby of any length, and the model's relocks take its error in each reference cycle after the start (holding the last beyond the measured cycles, while the filters take it back over about 17 µs). The wake deck sets gmin to 1e-15 S, because the simulator's 1 pS across every junction would drain the held gates at 27 and -40 °C, where the junctions do not.

## Results

Bench `dac_wake` (schematic, commit 9c4b5ae) starts the DCO 150 reference cycles after `dco_en`, runs it to 2 us, takes `dco_en`, `bias_en` and `dco_start` low together for a standby of 3 us, raises `dco_en` and `bias_en` again and starts the DCO 17 reference cycles later. It prints the frequency of each of the 85 reference cycles after that start against the last of them, and against the mean of the 20 cycles before the standby. Each run took about 8 minutes on one process.

| figure | tt (band 3, fine 1262) | slow (band 0, fine 1438) |
|---|---|---|
| frequency before the standby (MHz) | 1027.943 | 1014.085 |
| steady frequency after the wake (MHz) | 1027.830 | 1014.023 |
| cycles 1, 2 and 3 after the wake's start (ppm) | -1010, -71, -67 | -1089, +4, -2 |
| largest error from cycle 3 on (ppm) | 67 | 65 |
| largest error from cycle 3 on, against the frequency before the standby (ppm) | 176 | 126 |
| `vb` at the wake's start, against before the standby (uV) | -25 | +89 |
| `vbase` at the wake's start, against before the standby (uV) | -42 | -42 |
| VDDA current of the DCO and bias in standby (uA) | 1.45 | 1.63 |

The wake is within 1e-4 of its steady frequency from the third cycle at both corners. The steady frequency after the wake lies 110 ppm (tt) and 61 ppm (slow) below the one before the standby, mostly from the 42 uV that `vbase` loses between standby entry and wake. This is a static offset of the kind the relock case covers with its 1 % drift, and once `link` closes the filter takes `vbase` back over tens of us. The first cycle is slow at every start, since the ring starts from rest within it. The standby current is an average over the last 1.8 us of the standby, while the fingers' sources still float up. The operating point in standby draws 8 nA at tt and 39 nA at slow. The wake after a long standby is read in the model bench, as above.

Other benches on the same netlist (schematic, commit 9c4b5ae, one corner each, `signoff sim signoff/igla.toml BENCH --corner C`), against the steered DAC as merged (commit 0c7acc9):

| figure | tt | slow | fast | before, tt / slow / fast |
|---|---|---|---|---|
| lowest frequency (MHz) | 360.9 | 246.3 | 546.6 | 360.9 / 247.0 / 545.3 |
| highest frequency (MHz) | 1529.0 | 1067.9 | 2236.8 | 1524.6 / 1066.6 / 2230.2 |
| smallest band overlap (%) | 58.9 | 48.3 | 65.5 | 57.3 / 45.8 / 64.1 |
| smallest fine span (%) | 27.13 | 23.63 | 29.20 | 26.8 / 23.1 / 28.9 |
| largest tracking LSB (ppm) | 179.7 | 156.4 | 201.7 | 180 / 156 / 202 |
| held-code drift (%) | 1.12 | 4.08 | 4.22 | 1.45 / 4.23 / 4.14 |

At tt, `bias_start` gives 127.5 ns (limit 300), `dac_current` gives filter corners of 9.69 kHz on `vb` and 8.92 kHz on `vbase` and tail copies of 368.6 and 664.4 uA at fine 0 and 2047, and `dac_carry` over 10 samples gives a worst tracking error of 0.117 LSB and other carries of 0.53 to 1.59 LSB. The `dco` runs took 1.2 to 1.6 minutes each and `bias_start` 49 s, each on one process, and `dac_carry` about 40 s on several.

## Cold start

At the first `dco_en` after reset the gates are at 0 V, and `link` and `fast` stay open until `en_late`. A DCO started before that has neither finger nor base current and does not oscillate. Bench `dac_start` (start 17 cycles after `dco_en`, tt, schematic, commit 9c4b5ae) found no DCO edge in its 1.2 us, with `vb` at 0.6 mV at the start and 51 mV at 1.17 us, charging through `RF` alone, so its post stops at the first window. SEARCH's first windows would therefore count nothing, until a stop between windows after `en_late` lets `fast` charge the gates.

With a wait of 150 reference cycles (the cold start of `dac_wake`) the gates are settled at tt before the start: `vb` is within 50 uV of its value at the start 1.26 us after `dco_en`, and cycles 3 to 49 stay within 18 ppm of cycle 49. At slow `en_late` comes later, `vb` gets there only 1.50 us after `dco_en`, at the start itself, and cycles 3 to 49 stay within 101 ppm.

The cold start therefore needs a first wait of about 200 reference cycles (2 us) from `bias_en` at every corner, while a wake from held gates is settled from the third cycle with the 17 cycles of the loop bench, and so also with the register's 32. The BIAS and WAKE waits should therefore differ, and BIAS_WAIT is one register for both today. Adding about 1.8 us to the cold start takes the model's cold start at fast (14.82 us) past its limit of 15 us, unless SEARCH and GAIN give the time back. A shorter `en_late` would shorten the cold wait, but it was not tried.

## Design failures met

- The native follower conducts with its gate at 0 V. In standby `MUOFF` held `vb_diode` at 0.22 V against it, and the DCO and bias drew 71 uA from VDDA (operating point at tt, schematic, commit 0c3d955). `MSFON` now cuts the follower's supply, and the same point draws 8 nA.
- A single source switch under every nfet of the chain let the settling currents of the diode loop move the fingers' sources. After a 3 us standby the wake's frequency swung by up to 6,559 ppm with a period of seven reference cycles (bench `dac_wake`, tt, commit af05817). The switches are now split as above.
- The finger diode loop rang at about 30 MHz once the fast-charge switch opened and its load fell from about 100 pF to about 16 pF. In `dac_start` on the steered DAC as merged (tt, schematic, commit 0c3d955) `vb_diode` swung 4.3 mV peak to peak from 0.8 to 0.9 us and 57.7 mV from 1.1 to 1.2 us, while the filtered `vb` moved 45 uV. Four times the compensation on `ud` (`MCX` 8 devices) removed it: a scratch run at tt gave 1 uV on `vb_diode` from 1.4 us on and every reference cycle within 1 ppm from the second, where 16 devices settled more slowly.
- Without the catch switches the wake was not settled by the third cycle: cycle 3 lay 254 ppm (tt) and 531 ppm (slow) from the steady frequency, and every cycle stayed within 1e-4 only from cycle 11 (tt) and 21 (slow) (bench `dac_wake`, commit 4f8d54d). The dump node `vd` was the slow node. A scratch copy of the bench at tt with the DCO held stopped and a 1 us standby showed it falling from 0.77 V to 0.04 V within 50 ns of the wake, because the source switches let the dumped fingers and the bleed draw their current at once, while the servo's tail waited for `ibias` and `MPX` stayed off for about 80 ns. The dumped fingers then sat in their linear region, their channel charge pulled the held `vb` down by up to 35 mV, and `vb` returned only as `vd` recovered. With `MCATCH` and `MCATCHS` the same scratch deck kept `vb` within 75 uV of its value through the wake. Tying only `vd` to `vp` left the servo output high, and `vd` fell as soon as the switch opened. Turning `MPX` fully on in standby instead of off put `vd` at VDDA, above the servo pair's input range, from where it fell at only about 1.3 V/us.
