# TDC core layout

The TDC core (`tdc_core`) is drawn in Magic by `layout/tdc_core.tcl`, which places the kit's device generators and `sky130_fd_sc_hd` cells and draws every wire itself. `make gds` writes `build/gds/tdc_core.gds` in about 2 s, and `signoff run signoff/tdc.toml --only drc,lvs,pex` checks and extracts it (capacitance only).

## Floorplan

The core is four rows high. From the top they are sampling row A, line row A, line row B and sampling row B, and a column of clock drivers closes the line rows on the right.

- Sampling row A holds dum0 and stages 0 to 3, row B holds stages 4 to 7 and dum8. Every stage is the same slice, and stages of one parity are drawn mirrored, so each tap meets the same input of two neighbouring slices at their common edge.
- Line row A runs from the mux in the first slot out to t4 at the far end. Line row B comes back from t4 to t8, which ends beside the mux. Each line stage sits in its own slot of one slice width, so every tap has the same output track, gate track and riser.
- The mux devices fill the first slot of line row A, and its output stage sits in the same columns as every line stage. The kit cells of the mux stand on the ground rail of line row B's first slot.
- The even clock driver is in line row A and the odd one in line row B, each feeding a third-metal trunk. Each sampling row carries both clocks on fourth-metal spines, one above and one below the clock track of the slices, so both clocks see the same wire and five stages. The spines run from the first stage to the trunks and no further.

## Line stage

A line stage is an inverter at the right end of its slot, next to the tap it drives. The pull-up is four 2.5 um fingers and the pull-down two, placed at the 0.44 um strip pitch so that neighbouring fingers share a source or drain strip, and the gate contacts of each row are joined into one poly and local-interconnect bar. The mux output stage is drawn the same way with four 3 um and two 3 um fingers. Source and drain strips of these devices are local interconnect, with first metal only over the contact at the far end, because full-length first-metal strips next to the rail strips added about 1.5 fF to each tap.

The line slots use their own track plan with a single gate track between the device rows and a single output track on each side, and the empty tracks are left next to the supply rail between the two line rows. The device rows therefore sit towards the sampling rows, and the tap riser is 3.2 um shorter than in the mux slot, which keeps the seven gate tracks it needs. Both plans have the same height, so the rails run through.

Finger counts follow the widths at the top of the script. A device is split into the fewest fingers no wider than its row (3 um) whose width stays on the 5 nm grid, so LVS merges them to the drawn width. The clock drivers take their pull-up width from 8 to 24 um, which needs at most eight fingers, and their pull-down width is half of it.

## Slice

A slice is one row of 16 device columns (1.04 um pitch) between a PMOS row and an NMOS row, 17.84 um wide. The input devices sit in the edge columns, next to the taps that feed them. Inward from them the left half holds `xp` and `s_b` and the right half mirrors it, and the delay chain of the commit window and the window tail sit in the middle. Source and drain connections drop on first metal to second-metal tracks above and below the device rows, gates go to tracks between the rows, and third-metal risers join a net's tracks. The clock tail and window tail are drawn as fingers (four of 1 um, two of 2 um), which LVS merges.

The clock track runs between the tracks of `r_b` and `s_b`, the track beyond `s_b` stays empty, and the risers are placed mirror-wise about the slice centre (see "TDC layout: clock coupled into one output").

## Results

Figures from `signoff run signoff/tdc.toml --only drc,lvs,pex` on this tree, extracted layout, wiring capacitance only. The odd clock driver was also drawn and checked at 8, 10, 12, 14, 16, 18, 20, 22 and 24 um (DRC and LVS clean each time, with the schematic set to the same width for the check and then restored).

| figure | value |
|---|---|
| size (um) | 104.10 x 49.96 |
| area, `tdc_core.area_um2` (um2) | 5201 |
| wiring, `tdc_core.wiring_fF` (fF) | 876 |
| DRC, KLayout deck and Magic full rules | clean |
| LVS | 279 devices and 23 ports match |

| net | wiring (fF) |
|---|---|
| t1, t2, t3, t5, t6, t7 | 7.55 to 7.57 |
| t0 | 7.88 |
| t4 | 10.07 |
| t8 | 11.84 |
| `clk_even` | 70.2 |
| `clk_odd` (8 um driver) | 67.2 |
| `clk_odd` (16 um, 24 um driver) | 70.1, 69.8 |

The inner taps agree within 0.3 %, and t0 is 4 % above them because the mux slot keeps the longer riser. t4 carries 2.5 fF more, since its riser crosses both line rows, and t8 carries 4.3 fF more from the return wire to the transmission gate and the NAND. 7.2 fF of each clock's wire is coupling to the other clock, and the two clocks differ by 3.0 fF, all of it in the driver fingers and trunks.

The steps that brought an inner tap from 10.59 fF (the wider devices drawn the earlier way) to 7.56 fF are in the table, each extracted the same way.

| step | inner taps | t0 | t4 | t8 |
|---|---|---|---|---|
| wider devices, earlier drawing | 10.59 | 10.81 | 12.83 | 14.88 |
| local-interconnect drain strips | 9.06 | 8.97 | 11.31 | 12.72 |
| own track plan for the line slots | 8.19 | 8.41 | 10.67 | 12.40 |
| one output track beside the pull-downs | 8.04 | 8.41 | 10.55 | 12.25 |
| abutted fingers, joined gate contacts | 7.56 | 7.88 | 10.07 | 11.84 |

## Open points

- An inner tap still carries about 7.6 fF against the 4 fF aimed at. Leaving pieces out of the tap at the local-interconnect step showed where it goes: the next stage's gate contacts and the 16.7 um gate track took 3.1 fF (0.9 fF of it the long track), the pull-up drains with the riser across the pull-up row 2.8 fF, and the sampling inputs with the riser into the slice 1.5 fF. The horizontal run of one slice width and the crossing of a line row are set by the floorplan, so a further large cut needs a different fold.
- At the local-interconnect step, taller device rows (5 um and 6 um, fewer fingers) gave 8.08 and 8.64 fF on the inner taps, but t0 moved 23 % away from them with 5 um rows, and the core grew to 6034 and 6450 um2. A fourth-metal tap riser across the line rows gave no saving and failed DRC at the stacked vias. Both were dropped.
- Each clock carries about 70 fF of wire where the schematic deck assumes 3 fF. This pass only shortened the spines, moved the trunks 1.6 um apart and thinned the driver drains, which took off 4.9 and 3.6 fF.
- The extracted line and clock were not run in a testbench after this redraw.
