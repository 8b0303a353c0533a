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

The control signals are made on the cell from `dco_en`, `dco_start` and the delayed enable `en_late` (about 0.8 us after `dco_en`, reset at once when it falls):

| signal | high when | gate |
|---|---|---|
| `link` | `dco_en` and `en_late` | nor2 of `en_b` and `en_late_b` |
| `fast` | `dco_en` and `en_late` and not `dco_start` | nor3 |
| `en_on` | `dco_en` | inv_4 |

In standby every switch to the held gates is open and the four source switches are off, so the fingers and `MBASE` draw nothing although their gates stay up. At a wake the source switches close with `dco_en`, and the DCO runs on the held gates from its first cycle. The diode loop settles on its own, with only `MUD`, the bleed and `MLINK` on `vb_diode`. Once `en_late` rises, `link` joins the filters to their sources again, and `fast` closes only while the DCO is stopped, never during the TRACK that a wake resumes.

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

RESULTS

## Cold start

At the first `dco_en` after reset the gates are at 0 V, and `link` and `fast` stay open until `en_late`. A DCO started before that has neither finger nor base current and does not oscillate: `dac_start` (start 17 cycles after `dco_en`, tt, schematic) found no DCO edge in 1.2 us, with `vb` at 2 mV at the start and 54 mV at its end, charging through `RF` alone. SEARCH's first windows would therefore count nothing, until a stop between windows after `en_late` lets `fast` charge the gates.

COLD

## Design failures met

- The native follower conducts with its gate at 0 V. In standby `MUOFF` held `vb_diode` at 0.22 V against it, and the DCO and bias drew 71 uA from VDDA (operating point at tt, before this change). `MSFON` now cuts the follower's supply, and the same point draws 8 nA.
- A single source switch under every nfet of the chain let the settling currents of the diode loop move the fingers' sources. After a 3 us standby the wake's frequency swung by up to 6,559 ppm with a period of seven reference cycles (bench `dac_wake`, tt, first version). The switches are now split as above.
- The finger diode loop rang at about 30 MHz once the fast-charge switch opened and its load fell from about 100 pF to about 16 pF. In `dac_start` on the steered DAC as merged (tt, schematic) `vb_diode` swung 4.3 mV peak to peak from 0.8 to 0.9 us and 57.7 mV from 1.1 to 1.2 us, while the filtered `vb` moved 45 uV. Four times the compensation on `ud` (`MCX` 8 devices) removed it: a scratch run at tt gave 1 uV on `vb_diode` from 1.4 us on and every reference cycle within 1 ppm from the second, where 16 devices settled more slowly.
