# Steered DAC: finger gates too slow to charge

The finger array puts about 100 pF of gate on `vb`. With `MUD`, the finger diode, fed four times `ibias` and the fast-charge switch opened by `dco_start`, bench `dac_start` at tt (schematic, commit f81e820 with the start 170 ns after `dco_en`) found `vb` at 0.245 V when the DCO started, against 0.783 V settled, and still 64 % low 1 us later. With the switch held closed, a scratch run of the bias and DAC alone showed `vb` 7.6 % low 910 ns after `dco_en` and a time constant near 420 ns.

## Cause

The fingers run in strong inversion at 0.42/14 um, which their matching needs, so their transconductance per unit of current is low (about 2.8 per V), and a diode of fingers settles its own gate with a time constant of about 100 ns however much current it takes. The finger array adds its 2048 gates to that.

## Fix

- `MUD` is an active diode. A wide LVT follower `MSF`, biased at four times `ibias`, drives `vb_diode` from `MUD`'s drain, and the loop's dominant pole sits on that drain. The follower charges the gates in tens of ns and its transconductance sets the settling. `MUD` now takes one `ibias` instead of four, so the DCO's current did not change.
- The fast-charge switches stay closed for about 0.8 us after `dco_en` (an RC delay on the cell into a NAND with `dco_start`), so a start within the bias wait runs on unfiltered gates until everything has settled, and the filters then open with no error left to hold.
- `MFAST` is 24 devices wide, about 100 Ohm against the gates.

The follower is now a native device (see the note on the follower and the drift). The scratch run with the LVT follower found `vb` within 140 ppm of its final value 500 ns after `dco_en` and within 2 ppm at 900 ns, at tt, slow and fast.

A longer `MREF` (0.42/12 um, 204 devices) was tried afterwards to steepen the full scale's temperature slope. It put about 8 pF on the gate of `MD` and held the bias back, so `vb` was still at 0.01 V when `dac_start` started the DCO (commit ea36262), and it was reverted.

The gates are now held through standby, and the fast-charge switches close only while the DCO is stopped after `en_late` (see the note on the gates held through standby). The finger diode then settles with only its own gates on `vb_diode`, and its compensation on `ud` is four times larger (`MCX` 8 devices), since with 2 devices it rang at about 30 MHz once the fast-charge switch had opened.
