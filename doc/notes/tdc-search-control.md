# TDC search: vector constants and slow control loops

## What was seen

The first run of the search from expected thresholds stopped at tt and fast with ngspice exit codes -11 and -6, after the warnings "upper limit 5 should be 4". Before that, a profile of the earlier search at tt (schematic, nominal devices) had shown about 1 s of control-language work between the rounds, some 6 s of a 47 s run.

## Cause

The expected phases were written with `compose expected values 0.18766 ... 0.00278 -0.04394 ...`. `compose` reads its values as expressions, so each negative value was subtracted from the value before it, and the vector held five elements instead of eight. The search then indexed past its end.

Every `tran` without `save` kept all of the circuit's roughly 1,500 node vectors, and every vector look-up of the control loops searched through them.

## Fix

The expected phases are set element by element with `let`. The calibration and each round save only the nodes that they read (`save` before each `tran`), which cut a scratch copy of the nominal run at tt from 50.6 s to 46.0 s of CPU with the same thresholds to the last printed digit.
