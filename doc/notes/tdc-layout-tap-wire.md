# TDC layout: tap wire against the line stage

## What was seen

The first drawn core put 7.8 fF of wire on every inner tap, 10.0 fF on t4 and 13.0 fF on t8, where the schematic deck assumes 1 fF. The extracted line was therefore clearly slower than the schematic, and its step no longer met the jitter budget at the slow corner.

## Cause

Each tap runs one slice width horizontally and crosses a line row vertically, because the taps must meet the sampling inputs at the slice edges. Both lengths are set by the floorplan. On top of that, the drawn line stage had full-length first-metal drain strips next to the rail strips and a gate contact per finger, and every track of the mux slot's gate channel was repeated in the line slots.

## Fix

- The line stages and the mux output were made twice as wide in the schematic (5/10 um and 6/12 um), so the wire is a smaller share of each tap's load.
- The layout then cut the wire per tap from 10.6 to 7.6 fF at the new widths: drains on local interconnect, abutted fingers with shared strips and one gate contact bar, and a track plan of its own for the line slots that brings the device rows towards the sampling rows. Figures and steps are in "TDC core layout", section Results.

We size the line stage with the drawn tap wire in the deck from now on, and not with the 1 fF estimate.

## Generator cells are shared

The kit's device generator reuses a cell of the same parameters and redraws it in full when it is called again. The first local-interconnect trial therefore left the line row A stages with their first-metal strips (those taps stayed 1 fF above row B) until the thinned cell was given a name of its own.
