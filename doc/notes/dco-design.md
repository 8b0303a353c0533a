# DCO

## Design

The DCO is a ring of three current-starved inverter stages on VDDA. Each stage has a PMOS tail and an LVT NMOS tail, both at twice the minimum length, and the edge rate is set by the tail current charging the node capacitance. Frequency is set in two ways:

- `band[3:0]` switches MIM capacitors onto every ring node (band 0 fastest);
- the fine code adds current from a steered DAC to a base current, and the sum sets every tail. The logic decodes `fine[10:0]` into six binary lines and 31 segment lines, each with its complement (the pin table of the fine lines is in the note on the DAC lines in the logic).

The control chain starts at `ibias`, which is terminated in an LVT NMOS diode behind an enable switch. That diode sets a base current of 16 times `ibias` on its own 10 kHz filter, and through a PMOS copy the finger diode of the DAC. The DAC is 2048 equal fingers of 0.42/14 um, each steered either into the PMOS control diode `vp` or into a dump node held at the voltage of `vp` by a servo, so a code change moves current between two nodes at the same voltage. The sum of base and DAC current flows through `vp`, which is copied once into an NMOS control diode (`vn`), and the stage tails copy 13/16 of the control diodes. The design, sizes and figures of the DAC are in the note on the steered DAC.

Each ring node carries its own `dco_capbank`, which holds a fixed 3.5 x 3.5 um MIM capacitor (about 27 fF) and a binary bank of 1.9 x 1.9 um units (about 8.6 fF each), 1, 2, 4 and 8 units for `band0` to `band3`. Every unit has its own 0.84/0.15 um NMOS switch to VSS. While the DCO is stopped, the off plates are preset to the resting level of their node, so that they do not creep after a start (see the note on the off plates of the band bank).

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
| `dco_capbank` | `node band0 band1 band2 band3 preset_high_b preset_low_b VDDA VSS` |
| `dco_dac` | `ibias dco_en dco_start`, the 74 fine lines in the order of the pin table, `run vp vn VDDA VSS` |
| `dco_buf` | `in out VDDA VDD VSS` |

The `dco` level in SPICE keeps the port order of the interface table and adds 1 to 3 fF of wire estimate on each net between leaves.

## Results

All figures come from the schematic, bench `dco` at each corner (runs `build/final/dco_X` of the final sizes with the compensated bias, CPU time 8.4 min at tt, 8.0 min at slow and 12.4 min at fast). The bench feeds the DCO from the `bias` cell, starts it through two kit inverters, and loads `dco_clk` with the divider at N = 10 and the output buffer driving 200 fF, plus 10 fF of wire. Each of the 32 settings is measured over four periods after the second rising edge, at 50 or more time steps a cycle. The tracking LSB is the average over a band's span, span divided by 2047 and by the band centre.

Note that the ring still settles for some cycles after its start. In a check at tt (band 3, fine 1262), the four periods read 1025.5 MHz, periods 3 to 13 read 1022.6 MHz and periods 10 to 20 read 1020.6 MHz, and a 5 ps step moved the first figure by 0.1 %. Every absolute frequency below is therefore about 0.5 % high. The error is nearly the same at every setting and temperature, so it cancels in spans, overlaps, gains and drift.

| figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency, band 15 fine 0 (MHz) | 361 | 248 | 545 |
| highest frequency, band 0 fine 2047 (MHz) | 1529 | 1064 | 2249 |
| smallest overlap of adjacent bands (% of narrower span) | 56.3 | 43.6 | 63.9 |
| smallest overlap of adjacent acquisition windows (%) | 25.6 | 4.1 | 38.8 |
| smallest fine span, band 0 (% of centre) | 26.4 | 22.4 | 28.9 |
| tracking LSB, band 0 to band 15 (ppm of f) | 129 to 180 | 109 to 151 | 141 to 206 |
| held-code drift, -40 to 105 C, worst of bands 0, 5, 10, 15 (% of f) | 1.40 | 4.22 | 4.67 |
| band and code nearest 1.0 GHz | 3, 1262 | 0, 1438 | 8, 1052 |
| frequency there (MHz) | 1025 | 1014 | 1037 |
| K_DCO there (kHz a tracking LSB) | 133 | 87 | 186 |
| VDDA current there (uA) | 675 | 515 | 887 |
| DCO power there, VDDA and VDD (mW) | 1.35 | 1.00 | 1.83 |
| VDDA current, band 0 fine 2047 (uA) | 739 | 542 | 1025 |
| start delay, `dco_start` to first `dco_clk` rise (ps) | 454 to 743 | 635 to 1022 | 339 to 541 |

The frequencies at fine 0 and fine 2047 (MHz) are:

| band | tt | slow | fast |
|---|---|---|---|
| 0 | 1172 / 1529 | 850 / 1064 | 1681 / 2249 |
| 1 | 1023 / 1364 | 735 / 938 | 1482 / 2033 |
| 2 | 907 / 1229 | 647 / 837 | 1323 / 1851 |
| 3 | 813 / 1116 | 576 / 754 | 1194 / 1697 |
| 4 | 737 / 1022 | 519 / 685 | 1086 / 1566 |
| 5 | 673 / 942 | 472 / 628 | 996 / 1452 |
| 6 | 620 / 873 | 433 / 579 | 920 / 1354 |
| 7 | 574 / 813 | 400 / 537 | 855 / 1268 |
| 8 | 535 / 761 | 371 / 500 | 798 / 1191 |
| 9 | 500 / 715 | 347 / 469 | 748 / 1124 |
| 10 | 470 / 674 | 325 / 440 | 704 / 1063 |
| 11 | 443 / 638 | 306 / 415 | 665 / 1009 |
| 12 | 419 / 605 | 289 / 393 | 630 / 959 |
| 13 | 398 / 575 | 274 / 373 | 599 / 915 |
| 14 | 379 / 548 | 260 / 355 | 571 / 874 |
| 15 | 361 / 524 | 248 / 338 | 545 / 837 |

The acquisition window of a band is its middle 60 %, from 20 % to 80 % of the way between the two frequencies above. At tt it runs from 1243 to 1457 MHz in band 0 and from 394 to 491 MHz in band 15. The bench prints every window as `acq_lo_bN_mhz` and `acq_hi_bN_mhz`.

The start delay grows with the band, because the first node must discharge its full load through a starved tail before the buffer switches. It is fixed for a given band and corner.

## Open points

- The tracking LSB is above 1.5e-4 of f in most bands at tt and fast (see the note on the tracking LSB). The loop must use the measured K_DCO.
- The fine span of band 0 is 22.4 % at slow, below the 25 % target, and the acquisition windows of bands 0 and 1 overlap by only 4.1 % there.
- The held-code drift is 4.2 % at slow and 4.7 % at fast, just above the 4 % target, because the ring's own temperature coefficient moves with process and supply (see the note on the bias over temperature).
- The fast corner needs source stepping for some operating points (ngspice reports failed dynamic gmin stepping), and every run still converges.
- The carries of the fine DAC step by up to 1.4 LSBs nominally and by -6.4 to +4.9 LSBs under mismatch (see the note on the DAC carries).
- The highest frequency at slow is 1064 MHz, 6 % above the 1.0 GHz range edge, and the acquisition window of band 0 ends at 1021 MHz. An extracted ring will run slower, so the range must be raised before the DCO is drawn.
