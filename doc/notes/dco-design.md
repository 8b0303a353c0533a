# DCO

## Design

The DCO is a ring of three current-starved inverter stages on VDDA. Each stage has a PMOS tail and an LVT NMOS tail, both at twice the minimum length, and the edge rate is set by the tail current charging the node capacitance. Frequency is set in two ways:

- `band[3:0]` switches MIM capacitors onto every ring node (band 0 fastest);
- `fine[10:0]` adds current from a binary DAC to a base current, and the sum sets every tail.

The control chain starts at `ibias`, which is terminated in an LVT NMOS diode (two 3.65/1 um devices in parallel) behind an enable switch. That diode feeds a base mirror of four times `ibias` (about 80 uA at tt) and the DAC units through an RC filter on their gates, described in the note on the DCO phase noise set by the bias mirror. Their sum flows through a PMOS control diode (`vp`), which is copied once into an NMOS control diode (`vn`). The stage tails are 3.25 times the control diodes on both sides. A copy of one tail at mid-supply carries 259 uA at fine 0 and 476 uA at fine 2047 (bench `dac_current`, tt, schematic), so the DAC full scale is about 67 uA and a tracking step about 33 nA in the diode.

The DAC is built from a single acquisition unit, an LVT NMOS of 0.42/4.6 um mirrored from the `ibias` diode, switched onto `vp` by an NMOS gated by the fine bit. The acquisition bits `fine[10:3]` use 128 down to 1 units in parallel, so their weights are set by unit counts. The tracking bits `fine[2:0]` use stacks of 2, 4 and 8 units in series for weights of 1/2, 1/4 and 1/8. A stack does not scale exactly as 1/N, so only the acquisition bits are binary by construction. The fine switches are driven at VDD level.

Each ring node carries its own `dco_capbank`, which holds a fixed 3 x 3 um MIM capacitor (about 20 fF) and a binary bank of 1.5 x 1.5 um units (about 5.6 fF each), 1, 2, 4 and 8 units for `band0` to `band3`. Every unit has its own 0.84/0.15 um NMOS switch to VSS. An off unit leaves its bottom plate floating on the switch junction.

`dco_buf` senses the first ring node with a small inverter on VDDA and then drives `dco_clk` through two inverters on VDD. Since the buffer inverts, `dco_clk` is high while the first node is low.

## Start, hold and standby

Only the first stage is gated. Its series NMOS and its parallel PMOS pull-up take `run`, which is `dco_en` and `dco_start` through an `and2_2` on VDDA. The other two stages have the same stack with `run` tied high, so that all three stages have equal edges.

- `dco_start` low: the first node is pulled to VDDA, the second settles low and the third high, which is a stable state. `dco_clk` is low.
- `dco_start` rising: the first node falls one stage delay later, and `dco_clk` rises. The ring then runs at its own frequency from that edge.
- `dco_en` low: the enable switch opens the `ibias` path, the mirror gates are pulled to VSS, `vp` is pulled to VDDA and `vn` to VSS. No tail conducts and the first node is held high, so `dco_clk` stays low. The second and third nodes float in standby. In a scratch operating point at tt with `dco_en` low and no bias current (schematic), the DCO draws 0.9 nA from VDDA and 0.6 nA from VDD.

Note that `run` is made on VDDA from VDD-level inputs. This is safe while the two supplies are equal (both 1.8 V at every corner), but a VDD more than a PMOS threshold below VDDA would leave the hold pull-up partly on.

## Ports

| leaf | ports, in netlist order |
|---|---|
| `dco_stage` | `in run out vp vn VDDA VSS` |
| `dco_capbank` | `node band0 band1 band2 band3 VSS` |
| `dco_dac` | `ibias dco_en dco_start fine0` ... `fine10 run vp vn VDDA VSS` |
| `dco_buf` | `in out VDDA VDD VSS` |

The `dco` level in SPICE keeps the port order of the interface table and adds 1 to 3 fF of wire estimate on each net between leaves.

## Results

All figures come from the schematic, bench `dco` at each corner. The bench feeds the DCO from the `bias` cell, starts it through two kit inverters, and loads `dco_clk` with the divider at N = 10 and the output buffer driving 200 fF, plus 10 fF of wire. Each of the 32 settings is measured over ten periods after the second rising edge. The tracking LSB is the average over a band's span, span divided by 2047 and by the band centre.

| figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 397 | 316 | 514 |
| highest frequency, band 0 fine 2047 (MHz) | 1509 | 1136 | 2064 |
| smallest overlap of adjacent bands (% of narrower span) | 65.3 | 54.5 | 59.7 |
| smallest overlap of adjacent acquisition windows (%) | 41.5 | 23.0 | 29.1 |
| smallest fine span, band 0 (% of centre) | 27.6 | 21.9 | 22.1 |
| tracking LSB, band 0 to band 15 (ppm of f) | 135 to 203 | 107 to 152 | 108 to 252 |
| band and code nearest 1.0 GHz | 3, 1019 | 0, 808 | 8, 1140 |
| frequency there (MHz) | 1021 | 1018 | 1027 |
| K_DCO there (kHz a tracking LSB) | 162 | 115 | 211 |
| VDDA current there (uA) | 494 | 417 | 590 |
| DCO power there, VDDA and VDD (mW) | 1.03 | 0.84 | 1.27 |
| VDDA current, band 0 fine 2047 (uA) | 594 | 491 | 736 |
| start delay, `dco_start` to first `dco_clk` rise (ps) | 449 to 696 | 597 to 876 | 350 to 552 |

The frequencies at fine 0 and fine 2047 (MHz) are:

| band | tt | slow | fast |
|---|---|---|---|
| 0 | 1142 / 1509 | 911 / 1136 | 1653 / 2064 |
| 1 | 1018 / 1377 | 813 / 1029 | 1441 / 1899 |
| 2 | 916 / 1265 | 733 / 940 | 1270 / 1756 |
| 3 | 832 / 1169 | 666 / 864 | 1135 / 1632 |
| 4 | 762 / 1086 | 610 / 798 | 1027 / 1524 |
| 5 | 703 / 1014 | 563 / 742 | 938 / 1428 |
| 6 | 653 / 950 | 522 / 693 | 864 / 1343 |
| 7 | 609 / 894 | 487 / 650 | 802 / 1268 |
| 8 | 571 / 844 | 456 / 611 | 749 / 1200 |
| 9 | 537 / 799 | 429 / 577 | 702 / 1139 |
| 10 | 507 / 758 | 405 / 547 | 661 / 1084 |
| 11 | 480 / 722 | 383 / 519 | 625 / 1034 |
| 12 | 456 / 688 | 364 / 494 | 593 / 988 |
| 13 | 435 / 658 | 346 / 472 | 564 / 946 |
| 14 | 415 / 630 | 330 / 451 | 538 / 908 |
| 15 | 397 / 605 | 316 / 432 | 514 / 872 |

The acquisition window of a band is its middle 60 %, from 20 % to 80 % of the way between the two frequencies above. At tt it runs from 1216 to 1435 MHz in band 0 and from 438 to 563 MHz in band 15. The bench prints every window as `acq_lo_bN_mhz` and `acq_hi_bN_mhz`.

The start delay grows with the band, because the first node must discharge its full load through a starved tail before the buffer switches. It is fixed for a given band and corner.

## Open points

- The tracking LSB is above 1.5e-4 of f in most bands at tt and fast (see the note on the tracking LSB). The loop must use the measured K_DCO.
- The fine span of band 0 is 21.9 % at slow and 22.1 % at fast, below the 25 % target. The acquisition windows still overlap by 23 % or more at every corner.
- The fast corner needs source stepping for some operating points (ngspice reports failed dynamic gmin stepping), and every run still converges.
- The carries of the fine DAC step by up to 1.4 LSBs nominally and by -6.4 to +4.9 LSBs under mismatch (see the note on the DAC carries).
- With codes held from a cold lock, the frequency rises 35.6 % from -40 C to 105 C, more than the fine span can take (see the note on temperature drift).
- The highest frequency at slow is 1136 MHz, 14 % above the 1.0 GHz range edge. An extracted ring will run slower, so that margin must be checked again if the DCO is drawn.
