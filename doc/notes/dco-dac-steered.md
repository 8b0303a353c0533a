# DCO fine DAC: one finger, steered

The fine DAC of the DCO is an array of 2048 equal fingers, each an nfet_01v8 of 0.42/14 um carrying about 180 nA. Every finger always conducts. Its element steers it either into the PMOS control diode `vp` or into a dump node `vd`, which a servo holds at the voltage of `vp` over the whole fine span. A code change therefore moves current between two nodes at the same voltage, and the drain of a switched element carries no charge from one to the other.

The logic drives every element from a flip-flop as a complementary pair (see the port list of the fine lines), so the switch to `vp` and the dump to `vd` are gated straight from the pins. The cell holds no latch, decoder or inverter on these lines.

## Elements

| lines | element | fingers | weight (tracking LSB) |
|---|---|---|---|
| `fine0`, `fine1`, `fine2` | tracking | 1, 2, 4 | 1, 2, 4 |
| none | eighth finger of the tracking unit, always on `vd` | 1 | |
| `fine3`, `fine4`, `fine5` | acquisition | 8, 16, 32 | 8, 16, 32 |
| `seg1` ... `seg31` | segment | 64 each | 64 each |

Each element is drawn as one instance with `mult`, so that the kit's mismatch, which scales with the root of W L mult of an instance, gives each element its own spread. A segment carry compares 64 fingers with 63, and a carry into `fine3` compares 8 with 7. The three tracking fingers and the always-dumped eighth one make a whole unit, so the unit that a tracking code splits is the same as every other.

An element has three devices besides its fingers: the switch `MSW` to `vp`, the dump `MDP` to `vd`, and `MDM`, a device of half the switch's width with both ends on `vp`, gated by the complement. As the line rises and its complement falls, `MDM` takes back from `vp` the overlap and channel charge that `MSW` couples into it. Switch and dump are 0.84/0.15 um, one for every eight fingers and at least one, so an element's drain sits a few mV from the node it feeds.

## Control chain

- `ibias` ends in the LVT diode `MD` (3.65/1 um, two devices), small so that the bias starts into a light load.
- `MBASE` (LVT 3.7/1 um, 32 devices) gives the base current of fine code 0, 16 times `ibias`. It sits on `vbase`, filtered from `MD`'s gate by 2.5 MOhm of res_xhigh_po and a 5 pF MIM (corner 8.9 kHz). Being matched to `MD`, the base keeps its ratio to `ibias` over temperature.
- `MREF` (LVT 0.42/4.6 um, 78 devices) copies about `ibias` through the PMOS mirror `MPR`/`MPS` into the finger diode `MUD` (156 fingers). Its long devices near weak inversion give the full scale the temperature slope that the old units had, which the bias's shaping was tuned to.
- `MUD` is an active diode. The follower `MSF` (native nfet_03v3_nvt 10/0.5 um, 8 devices, 4 `ibias` from `MSINK`) drives the finger gates from `MUD`'s drain `ud`, which carries the loop's dominant pole (`MCX`, about 7 pF of gate). The finger gates `vb` take about 100 pF, and `MUD` alone would charge them with a time constant near 420 ns. The native device's gate sits a little below its source, so `ud` stays at 0.51 to 0.78 V from 105 to -40 C at tt, near the fingers' drains, and the full scale keeps the temperature slope of a plain diode.
- `vb` is filtered from `vb_diode` by 32 um of res_xhigh_po (about 190 kOhm) with the finger gates as capacitor, corner 9.8 kHz. The resistor's body is tied to `vb`, as in the note on the filter string. There are no stacked devices, so nothing but gates hangs on `vb`.
- `MPD` (4/0.3 um, 16 devices) is four times the former control diode. The stage tails keep their 13 devices, so they copy 13/16 of the sum, and the ring's currents and frequencies stay where they were with four times the DAC current. `MPM` copies a quarter of the sum into the NMOS diode `MND` as before.

## Start

Both filters hold their gates through standby, behind the switches `MLINK` and `MLINKB`, and source switches stop the fingers and `MBASE` while `dco_en` is low. The filters join the diode again once the delayed enable `en_late` (a 2 MOhm res_xhigh_po into a 0.85 pF gate, about 0.8 us) has risen. `MFAST` (0.84/0.15 um, 8 devices) shorts the `vb` filter, and `MFASTB` the `vbase` filter, only while the DCO is stopped after that. Half-width dummies on `vb` and `vbase` take back the switches' channel charge. The hold, its leakage and the wake's figures are in the note on the gates held through standby.

## Dump node servo

A PMOS-input amplifier (`MSA`/`MSB`, 4/4 um) compares `vd` with `vp` and drives the gate of the dump supply `MPX` (4/0.5 um, 8 devices). `MPX` carries every dumped finger plus a bleed of 160 fingers (about 29 uA), so it stays fast when nearly every finger is on `vp`. The tail is a copy of `ibias` from `MPR`'s gate, and the amplifier is compensated by a 1 pF MIM from its output to `vd`. `MCD`, about 2.5 pF of PMOS gate, holds `vd` through a switching edge. The PMOS pair leaves headroom above `vp` (0.54 to 0.64 V at tt), which an NMOS pair did not.

## Results

Figures are from the schematic at tt, on commit 0c7acc9. Each bench is run as `signoff sim signoff/igla.toml BENCH --corner tt`, with `--samples 10` for `dac_carry`.

| figure | value | bench |
|---|---|---|
| tracking step error, worst of 10 samples (LSB) | 0.068 | `dac_carry`, 10 samples |
| other carries, 10 samples (LSB) | 0.56 to 1.37 | `dac_carry`, 10 samples |
| `vd` - `vp` at fine 0, 256, 1024, 1792, 2047 (mV) | -1.53, -1.41, -0.98, -0.28, +0.17 | `dac_start` |
| largest `vd` - `vp` over the 100 codes of each sample (mV) | 0.95 to 7.35 | `dac_carry`, 10 samples |
| `vb` at a start 170 ns after `dco_en` (ppm of its settled value) | -6483 | `dac_start` |
| `vb` 1 us after that start (ppm) | +10 | `dac_start` |
| `vbase` at the start and 1 us after it (ppm) | -91, -12 | `dac_start` |
| frequency drift over reference cycles 1 to 19 after that start (ppm) | 50977 | `dac_start` |
| fine4 step down and up (ppm) and 63 % time (ns) | -2488, 1.07 and +2532, 0.95 | `dac_start` |
| filter corners, `vb` and `vbase` (kHz) | 9.8, 10.0 | `dac_current` |
| pMOS tail copy at fine 0 and 2047 (uA) | 368.8, 664.8 | `dac_current` |

The carries of each sample, worst step in tracking LSB and the code where it starts:

| sample | tracking error | other min | other max | largest `vd` - `vp` (mV) |
|---|---|---|---|---|
| 1 | 0.068 (1987) | 0.72 (511) | 1.13 (1471) | 0.95 |
| 2 | 0.067 (3) | 0.70 (703) | 1.16 (1279) | 1.63 |
| 3 | 0.016 (1984) | 0.72 (127) | 1.35 (255) | 2.06 |
| 4 | 0.063 (1987) | 0.69 (1727) | 1.09 (1407) | 2.99 |
| 5 | 0.035 (1984) | 0.67 (1599) | 1.23 (1215) | 3.31 |
| 6 | 0.030 (5) | 0.78 (575) | 1.35 (511) | 2.00 |
| 7 | 0.065 (1987) | 0.78 (1343) | 1.35 (831) | 5.87 |
| 8 | 0.036 (1985) | 0.82 (639) | 1.33 (1343) | 3.96 |
| 9 | 0.068 (1987) | 0.56 (1151) | 1.14 (1991) | 7.35 |
| 10 | 0.038 (3) | 0.77 (15) | 1.37 (1087) | 1.72 |

In the `dac_carry` bench a step is read against the local mean step, so the bow of the tail current over the span does not count as a carry error. A finger spreads by about 2.2 % (1 sigma, from the spread of the tracking steps), and a segment carry by about 0.25 LSB.

## DCO

Bench `dco` (schematic, commit 0c7acc9):

| figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 360.9 | 247.0 | 545.3 |
| highest frequency, band 0 fine 2047 (MHz) | 1524.6 | 1066.6 | 2230.2 |
| smallest overlap of adjacent bands (%) | 57.3 | 45.8 | 64.1 |
| smallest fine span (% of centre) | 26.8 | 23.1 | 28.9 |
| largest tracking LSB (ppm of f) | 180 | 156 | 202 |
| held-code drift, -40 to 105 C (% of f) | 1.45 | 4.23 | 4.14 |
| band and code nearest 1.0 GHz | 3, 1273 | 0, 1430 | 8, 1074 |
| VDDA current there (uA) | 1727 | 1311 | 2293 |
| DCO power there, VDDA and VDD (mW) | 3.25 | 2.37 | 4.48 |

The range, the spans and the tracking LSB are those of the old DAC to within 0.5 %, since the base and full-scale currents were matched to it. The drift was 1.29, 4.02 and 4.47 % with the old DAC. The full scale follows `ibias` through `MREF`, whose long devices give it about the old units' temperature slope (it falls about 14 % from -40 to 105 C at tt in scratch operating points, against 15 % for the old units). Near 1.0 GHz at tt the DCO draws 1727 uA from VDDA against 870 uA with the transitional DAC (bench `dco` on commit 35b5b61, 1.70 mW), for four times the DAC current, the follower and the servo.

## Noise

Bench `dac_noise` at tt (schematic) with the trial parameters and lock codes of that bench:

| jitter estimate (ps rms) | transitional DAC, N = 10 | N = 6 | steered DAC, N = 10 | N = 6 |
|---|---|---|---|---|
| `vp` | 5.62 | 6.29 | 2.72 | 3.04 |
| `vn` | 3.85 | 4.04 | 3.89 | 4.07 |
| ring | 3.18 | 3.09 | 3.18 | 3.11 |
| DCO in the loop | 7.52 | 8.09 | 5.71 | 5.95 |
| TDC limit cycle, synthetic | 7.56 | 7.56 | 7.56 | 7.56 |
| total | 10.66 | 11.07 | 9.47 | 9.62 |
| free-running DCO at 1 MHz (dBc/Hz) | -90.8 | -94.7 | -93.2 | -97.3 |

The transitional DAC is commit 35b5b61, the old units behind the new pins. The `vp` share halves because `MPD` is four times wider at the same current density, so a charge on `vp` moves the tails a quarter as much (mean ISF 0.74 against 2.97 ps/fC at N = 10), while the noise current of the fingers and `MBASE` grows only with the root of their current. The filters at 10 kHz leave the bias chain and the follower below the loop's band, where the loop removes them. Each budget took about 140 CPU-seconds on two processes.

The model bench at tt (`signoff sim signoff/igla.toml model --corner tt`, schematic, commit 0c7acc9) gives 8.68 ps at N = 10 and 9.01 ps at N = 6 with its own lock codes and TDC series.

## Model bench

The model bench (`signoff sim signoff/igla.toml model --corner X`, schematic) takes its DCO from the block characterisation, so it follows the DAC. Commit 0c7acc9 against the transitional DAC (commit 35b5b61):

| figure | tt, steered | tt, transitional | slow, steered | slow, transitional | fast, steered | fast, transitional |
|---|---|---|---|---|---|---|
| failed checks | 0 | 0 | 0 | 0 | 0 | 0 |
| jitter estimate (ps) | 9.01 | 9.11 | 9.69 | 13.83 | 9.63 | 12.71 |
| bandwidth (MHz) | 3.53 | 3.57 | 2.74 | 2.73 | 2.67 | 2.72 |
| cold start (us) | 12.59 | 13.93 | 14.09 | 14.21 | 14.82 | 13.43 |
| relock (us) | 2.22 | 2.20 | 1.96 | 1.82 | 2.91 | 2.80 |
| 2 tau step against the sampled loop (%) | 22.8 | 15.8 | 13.3 | 16.2 | 16.1 | 19.0 |

Each run took about 4.5 minutes on two processes. The cold start at fast has 0.18 us left against the 15 us limit, against 1.57 us with the transitional DAC.

With the LVT follower of commit 94c127c the same bench failed one check at tt (the 2 tau step, 50.1 %), two at slow (the hot warm-up lost lock as the fine code reached its end) and one at fast (a cold start of 15.02 us); see the note on the follower and the drift.

## Planted fault

`tests/faults/dac_fine5_weight.patch` draws `fine5` with the size of `fine4`: 16 fingers and two switches, dumps and dummies instead of 32 and four. The DCO then loses 16 tracking LSB wherever `fine5` is set, and every step from 64a+31 to 64a+32 goes down by about 15 LSB. On a copy with the patch applied, the model bench at tt (commit 0c7acc9, schematic) fails 56 checks against none without it: cold starts at N = 6 and N = 8 that do not lock, relocks at every ratio, two warm-up cases, the 2 tau step (114.7 %) and the block characterisation's tracking carry. The jitter, bandwidth, cold start and relock rows then get no value.

## Open points

- A start 17 reference cycles after `dco_en` came before `ibias` and the finger gates had settled (50,977 ppm of drift over cycles 1 to 19 in `dac_start`). The gates are now held through standby, so a wake starts settled, while the cold start needs a longer first wait (see the note on the gates held through standby).
- The block characterisation read carries from windows of four periods. With the LVT follower it read the mid-scale carry at N = 6 (band 10) as -0.47 LSB from three frequency points, while a scratch transient of the DCO at tt (schematic, band 10, 240 periods after the 60th) read the same step as 1.01 LSB (588.366, 589.158 and 589.258 MHz at fine 1015, 1023 and 1024). The points are now read by a line through 16 periods (see the note on the window of the points about the lock codes).
- The DCO takes 3.25 mW at 1.0 GHz at tt, above the plan's 3.0 mW. The follower, the servo and the bleed take about 170 uA of it.
- The held-code drift is 4.23 % at slow (4.02 % with the old DAC) and 4.14 % at fast (4.47 %); the row was already unmet at both.
- The `vd` offset reaches 7.35 mV in one of the 10 samples, mostly the servo pair's mismatch.
