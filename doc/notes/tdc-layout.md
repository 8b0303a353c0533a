# TDC core layout

The TDC core (`tdc_core`) is drawn in Magic by `layout/tdc_core.tcl`, which places the kit's device generators and `sky130_fd_sc_hd` cells and draws every wire itself. `make gds` writes `build/gds/tdc_core.gds` in about 2 s, and `signoff run signoff/tdc.toml --only drc,lvs,pex` checks and extracts it (capacitance only).

## Floorplan

The core is four rows high. From the top they are sampling row A, line row A, line row B and sampling row B, and a column of clock drivers closes the line rows on the right.

- Sampling row A holds dum0 and stages 0 to 3, row B holds stages 4 to 7 and dum8. Every stage is the same slice, and stages of one parity are drawn mirrored, so each tap meets the same input of two neighbouring slices at their common edge.
- Line row A runs from the mux in the first slot out to t4 at the far end. Line row B comes back from t4 to t8, which ends beside the mux. Each line stage sits in its own slot of one slice width, so every tap has the same output track, gate track and riser.
- The mux devices fill the first slot of line row A, and its output stage sits where every line stage sits. The kit cells of the mux stand on the ground rail of line row B's first slot.
- The even clock driver is in line row A and the odd one in line row B, each feeding a third-metal trunk. Each sampling row carries both clocks on fourth-metal spines, one above and one below the clock track of the slices, so both clocks see the same wire and five stages.

## Slice

A slice is one row of 16 device columns (1.04 um pitch) between a PMOS row and an NMOS row, 17.84 um wide. The input devices sit in the edge columns, next to the taps that feed them. Inward from them the left half holds `xp` and `s_b` and the right half mirrors it, and the delay chain of the commit window and the window tail sit in the middle. Source and drain connections drop on first metal to second-metal tracks above and below the device rows, gates go to tracks between the rows, and third-metal risers join a net's tracks. The clock tail and window tail are drawn as fingers (four of 1 um, two of 2 um), which LVS merges.

The clock track runs between the tracks of `r_b` and `s_b`, the track beyond `s_b` stays empty, and the risers are placed mirror-wise about the slice centre (see "TDC layout: clock coupled into one output").

## Results

Figures from `signoff run signoff/tdc.toml --only drc,lvs,pex` on this tree, extracted layout, wiring capacitance only.

| figure | value |
|---|---|
| size (um) | 104.10 x 49.96 |
| area, `tdc_core.area_um2` (um2) | 5201 |
| wiring, `tdc_core.wiring_fF` (fF) | 838 |
| DRC, KLayout deck and Magic full rules | clean |
| LVS | 279 devices and 23 ports match |

| net | wiring (fF) |
|---|---|
| t1, t2, t3, t5, t6, t7 | 7.80 to 7.81 |
| t0 | 7.91 |
| t4 | 10.04 |
| t8 | 13.03 |
| `clk_even` | 75.1 |
| `clk_odd` | 70.8 |

The taps inside the line agree within 0.2 %. t0 is 1.3 % above them. t4 carries 2.2 fF more, because its riser crosses both line rows to reach stage 4 in row B. t8 carries 5.2 fF more from the return wire to the transmission gate and the NAND, 2.9 fF of it coupling to the mux node `mx`. The two clocks differ by 4.3 fF, all of it in the driver fingers and trunks, since the spines and stage loads are the same. 8.2 fF of each clock's wire is coupling to the other clock.

## Open points

- Each tap carries about 8 fF of wire where the schematic deck assumes 1 fF, mostly the slot-wide gate track between taps and the riser across a line row, so the extracted line will be slower than the schematic.
- Each clock carries about 75 fF of wire where the deck assumes 3 fF, which slows both clock edges and changes the skew that the driver ratio sets.
- t4 stays the one long tap. Running every tap riser across both line rows would match it, but a trial on an earlier version of this layout put two risers side by side at each slot boundary, which coupled them by 4.5 fF and raised the other taps by about 5 fF.
