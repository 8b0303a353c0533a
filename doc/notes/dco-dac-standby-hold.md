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
| `CB` | MIM 50 x 50 um, 5 pF | base filter capacitor, with `RB` cut to 2.5 MOhm for the same 10 kHz corner |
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

In standby every switch to the held gates is open and the four source switches are off, so the fingers and `MBASE` draw nothing although their gates stay up. At a wake the source switches close with `dco_en`, and the DCO runs on the held gates from its first cycle. For the first 90 ns `catch` ties the dump node and the servo output to `vp`, until `ibias` has started the servo, so that the dumped fingers stay in saturation and the servo starts near its operating point. The diode loop settles on its own, with only `MUD`, the bleed and `MLINK` on `vb_diode`. Once `en_late` rises, `link` joins the filters to their sources again, and `fast` closes only while the DCO is stopped, never during the TRACK that a wake resumes.

`fast` is gated by `dco_en` as well as by `en_late`, because `dco_start` and `dco_en` fall on the same reference edge at standby entry, and `en_late` follows only after the reset of its RC. Without that term `MFAST` would close for several ns while `MUOFF` pulls `vb_diode` down.

The source switches come in pairs sized to their currents, so that each diode sees the drop of the devices it mirrors (1.37 and 1.38 mV under the fingers and `MUD`, 2.69 and 2.71 mV under `MBASE` and `MD` at tt). The fingers' total current is the same at every code, because each finger is steered and never stopped, so their drop is constant. Every current that settles at a wake (the follower's sink, the bleed, the diode) flows outside the fingers' and `MBASE`'s switches.

In standby the fingers' sources float up to about 0.49 V, and the held `vb` rises with them to about 1.6 V through the gate capacitance. The charge on `vb` is kept, so it returns to its value when the sources are pulled down again at the wake.

## Leakage and hold time

Leakage was read from operating points with `dco_en` low and the held nodes forced, and the frequency sensitivity from operating points with `dco_en` high (scratch decks on the schematic of this commit). The capacitances are from a 10 nA step into each gate at tt.

| figure | tt | slow |
|---|---|---|
| `vb` leakage at its running value (pA) | 20 | 79 |
| `vb` leakage at its standby value of 1.7 V (pA) | | 121 |
| `vbase` leakage (pA) | 2.7 | 10.9 to 11.7 |
| capacitance of `vb` and `vbase` in operation (pF) | 68.3, 5.75 | |
| finger current per mV of `vb` (%) | 0.74 | 0.75 |
| base current per mV of `vbase` (fingers) | 24.4 | 26.7 |

Most of the leakage is the junctions of the switches on the held nodes. The gate models carry no tunnelling current. At slow, `vb` loses about 1.8 uV and `vbase` about 2.0 uV each microsecond of standby. At the lock code (1438 at slow), 1 mV of `vb` moves about 10.8 fingers and 1 mV of `vbase` about 26.7, and a finger is about 120 ppm of f there, so the wake's frequency falls about 9 ppm for every microsecond of standby at slow (about 2 ppm/us at tt). This is a static offset of the wake's start frequency, not a settling: the frequency stays within 1e-4 of the held value for standbys up to about 11 us at slow and 50 us at tt, and within the 1 % drift of the relock case up to about 1.1 ms at slow. When `link` closes, a droop of 1 mV on `vb` returns through the 10 kHz filter at about 70 ppm/us at first, well within what the integrator follows.

## Results

Bench `dac_wake` (schematic, commit 4f8d54d) starts the DCO 150 reference cycles after `dco_en`, runs it to 2 us, takes `dco_en`, `bias_en` and `dco_start` low together for a standby of 3 us, raises `dco_en` and `bias_en` again and starts the DCO 17 reference cycles later. It prints the frequency of each of the 85 reference cycles after that start against the last of them, and against the mean of the 20 cycles before the standby. Each run took about 8 minutes on one process.

| figure | tt (band 3, fine 1262) | slow (band 0, fine 1438) |
|---|---|---|
| frequency before the standby (MHz) | 1027.943 | 1014.139 |
| steady frequency after the wake (MHz) | 1027.840 | 1014.079 |
| cycles 1, 2 and 3 after the wake's start (ppm) | -1296, -301, -254 | -1907, -637, -531 |
| largest error from cycle 3 on (ppm) | 254 | 531 |
| first cycle after which every cycle is within 1e-4 | 11 | 21 |
| largest error from cycle 3 on, against the frequency before the standby (ppm) | 354 | 590 |
| `vb` at the wake's start, against before the standby (uV) | -232 | -631 |
| `vbase` at the wake's start, against before the standby (uV) | -41 | -41 |
| VDDA current of the DCO and bias in standby (uA) | 1.45 | 1.63 |

The target of 1e-4 from the third cycle is not met at 17 cycles. The remaining error is the return of the held `vb`, which follows the fingers' sources and drains back to their operating points over a few hundred ns. It is 31.6 mV low 50 ns after `dco_en`, 4.6 mV at 100 ns, 235 uV at the start (170 ns), 26 uV at 300 ns and 2 uV at 400 ns at tt, and 83 and 25 uV at 300 and 400 ns at slow. Before the hold the same start drifted 50,977 ppm over cycles 1 to 19. The slow node is the dump node `vd`. A scratch copy of the bench at tt with the DCO held stopped and a 1 us standby shows it falling from 0.77 V to 0.04 V within 50 ns of the wake, because the source switches let the dumped fingers and the bleed draw their current at once, while the servo's tail waits for `ibias` and `MPX` stays off for about 80 ns. The dumped fingers then sit in their linear region, their channel charge pulls the held `vb` down by up to 35 mV, and `vb` returns only as `vd` recovers (0.46 V at 150 ns, 0.56 V at 300 ns). A source for `vd` that is ready at the wake, or a later start, would remove this. Turning `MPX` fully on in standby instead of off was tried in the same scratch deck: `vd` then rises to VDDA, above the servo pair's input range, and falls back at only about 1.3 V/us, so that change was not kept. The cycles from `en_late` on (cycle 60 at tt) move by less than 20 ppm, so reconnecting the filters costs nothing visible. The standby current is an average over the last 1.8 us of the standby, while the fingers' sources still float up. The operating point in standby draws 8 nA at tt and 39 nA at slow.

LONGER

Other benches on the same netlist (schematic, one corner each, `signoff sim signoff/igla.toml BENCH --corner C`), against the steered DAC as merged (commit 0c7acc9):

| figure | tt | slow | fast | before, tt / slow / fast |
|---|---|---|---|---|
| lowest frequency (MHz) | 360.8 | 246.4 | 546.7 | 360.9 / 247.0 / 545.3 |
| highest frequency (MHz) | 1529.0 | 1067.9 | 2236.7 | 1524.6 / 1066.6 / 2230.2 |
| smallest band overlap (%) | 58.9 | 48.3 | 65.5 | 57.3 / 45.8 / 64.1 |
| smallest fine span (%) | 27.13 | 23.63 | 29.20 | 26.8 / 23.1 / 28.9 |
| largest tracking LSB (ppm) | 179.8 | 156.3 | 201.6 | 180 / 156 / 202 |
| held-code drift (%) | 1.12 | 4.07 | 4.22 | 1.45 / 4.23 / 4.14 |

At tt, `bias_start` gives 127.5 ns (limit 300), `dac_current` gives filter corners of 9.69 kHz on `vb` and 8.92 kHz on `vbase` and tail copies of 368.6 and 664.4 uA at fine 0 and 2047, and `dac_carry` over 10 samples gives a worst tracking error of 0.062 LSB and other carries of 0.42 to 1.39 LSB. The `dco` runs took 1.2 to 1.8 minutes each, `bias_start` 49 s and `dac_carry` 38 s on five processes.

## Cold start

At the first `dco_en` after reset the gates are at 0 V, and `link` and `fast` stay open until `en_late`. A DCO started before that has neither finger nor base current and does not oscillate: `dac_start` (start 17 cycles after `dco_en`, tt, schematic) found no DCO edge in 1.2 us, with `vb` at 2 mV at the start and 54 mV at its end, charging through `RF` alone. SEARCH's first windows would therefore count nothing, until a stop between windows after `en_late` lets `fast` charge the gates.

With a wait of 150 reference cycles (the cold start of `dac_wake`) the gates are settled at tt before the start: `vb` is within 50 uV of its final value 1.26 us after `dco_en`, and cycles 3 to 49 stay within 18 ppm of cycle 49. At slow `en_late` comes later, `vb` reaches 50 uV of its value before the start only 1.49 us after `dco_en`, just ahead of the start, and cycles 3 to 49 stay within 67 ppm.

The cold start therefore needs a first wait of about 200 reference cycles (2 us) from `bias_en` at every corner, while a wake from held gates needs only the return of `vb`. From the figures above, a wake wait of about 40 cycles would put the third cycle about 0.43 us after `dco_en`, where `vb` is within about 25 uV (about 30 ppm at slow); this was estimated and not run. The BIAS and WAKE waits should therefore differ. BIAS_WAIT is one register for both today.

## Design failures met

- The native follower conducts with its gate at 0 V. In standby `MUOFF` held `vb_diode` at 0.22 V against it, and the DCO and bias drew 71 uA from VDDA (operating point at tt, before this change). `MSFON` now cuts the follower's supply, and the same point draws 8 nA.
- A single source switch under every nfet of the chain let the settling currents of the diode loop move the fingers' sources. After a 3 us standby the wake's frequency swung by up to 6,559 ppm with a period of seven reference cycles (bench `dac_wake`, tt, first version). The switches are now split as above.
- The finger diode loop rang at about 30 MHz once the fast-charge switch opened and its load fell from about 100 pF to about 16 pF. In `dac_start` on the steered DAC as merged (tt, schematic) `vb_diode` swung 4.3 mV peak to peak from 0.8 to 0.9 us and 57.7 mV from 1.1 to 1.2 us, while the filtered `vb` moved 45 uV. Four times the compensation on `ud` (`MCX` 8 devices) removed it: a scratch run at tt gave 1 uV on `vb_diode` from 1.4 us on and every reference cycle within 1 ppm from the second, where 16 devices settled more slowly.
