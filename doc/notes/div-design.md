# Feedback divider

## Design

The divider is a chain of three 2/3 cells (`div23`) in the modulus-extension arrangement of Vaucher ("A family of low-power truly modular programmable dividers in standard 0.35-um CMOS technology", IEEE Journal of Solid-State Circuits, July 2000, section III). A fourth leaf, `div_ext`, holds the extension logic and the output stage. With `div_n3` = 1 all three cells take part and N = 8 + 4·`div_n2` + 2·`div_n1` + `div_n0`. With `div_n3` = 0 the modulus input of cell 2 is forced high, which takes cell 3 out of the loop, and N = 4 + 2·`div_n1` + `div_n0`. `div_n` is then simply the binary value of N, so `div_n2` is 1 for N = 4 to 7.

| port | direction | function |
|---|---|---|
| `dco_clk` | in | DCO clock, up to 1.5 GHz in use |
| `div_n0` to `div_n3` | in | division ratio N, 4 to 15 (6 to 10 in use), static while running |
| `div_rst` | in | 1 holds every cell with `div_clk` low |
| `div_clk` | out | `dco_clk` / N to the TDC line |
| `VDD`, `VSS` | supply | 1.8 V logic supply and ground |

Each `div23` holds two TSPC flip-flops on the rising edge of its input clock, and a cell is 40 transistors:

- The swallow flop has D = NOR(`fo`, `mod_out`·`p`). Its output `fo` is high for exactly one input period and clocks the next cell.
- The modulus flop has D = `mod_in`·`fo`. Its output `mod_out` is high for one input period once per output cycle and goes back to the previous cell.

A cell divides by 2, or by 3 in the one cycle in which `mod_out` and `p` are both high. This is the four-latch cell of the reference reduced to two edge-triggered flops. Each flop is the nine-transistor TSPC form, with its logic merged into the first stage as a complex gate under the clocked PMOS. A flop output comes from the third stage inverted, so the gates use `q1b` and `mb` directly and an inverter restores `fo` and `mod_out`.

`div_clk` rises with the modulus output of the last active cell (`mod3`, or `mod2` below N = 8). When the last cell divides by 3 that pulse covers only a third of the cycle. A kit flop (`dfrtp_1`) then delays it by one `fo1` period, and an `a21o` joins the two, which stretches the high time by two or three input periods. A `buf_4` drives the TDC line. The kit cells in `div_ext` see at most `fo1`, which is half the input rate.

| N | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| high time (input periods) | 2 | 3 | 4 | 5 | 4 | 5 | 6 | 7 | 6 | 7 | 8 | 9 |

The high time of `div_clk` therefore lies between 50 % and 71 % of its period. These counts come from a cycle model of the chain. The transistor bench checks N = 6, 8 and 10.

## Reset and first edge

While `div_rst` is high, a NAND gate at the clock input of every cell holds its internal clock low, and a small PMOS holds each flop output node high. Every flop then reads 0 and every node is driven, so the divider can stay in reset indefinitely and draws only leakage. The stretch flop is reset through its `RESET_B` pin.

`div_rst` must fall while `dco_clk` is low, which is the case behind a stopped DCO. The first rising edge of `div_clk` then follows the 3rd rising edge of `dco_clk` for N = 4 to 7 and the 5th for N = 8 to 15, after the latency in the table below. The cycle that follows is a whole period of N.

## Results

All figures come from the schematic, bench `div`. `dco_clk` is a pulse source with 50 ps edges through two kit `inv_4`, and it starts 0.85 ns after `div_rst` falls. `div_clk` is loaded by an `inv_2` and 10 fF, standing in for the TDC line. Duty is the high time at half of VDD. The bench finds the `dco_clk` edge that gives the first `div_clk` edge from the first-edge times at both input frequencies, because the latency can exceed one input period. The current is the average from VDD over four output periods at 1.0 GHz and N = 10.

| figure | tt | slow | fast |
|---|---|---|---|
| ratio at N = 6, 8, 10, 1.0 and 1.5 GHz | 6, 8, 10 | 6, 8, 10 | 6, 8, 10 |
| duty at N = 6 / 8 / 10, 1.0 GHz (%) | 66.6 / 52.4 / 61.9 | 66.8 / 53.2 / 62.6 | 66.6 / 51.8 / 61.4 |
| duty at N = 6 / 8 / 10, 1.5 GHz (%) | 66.6 / 53.6 / 62.8 | 67.0 / 54.8 / 63.8 | 66.5 / 52.7 / 62.2 |
| VDD current, 1.0 GHz, N = 10 (uA) | 200 | 195 | 205 |
| power, 1.0 GHz, N = 10 (uW) | 360 | 334 | 388 |
| VDD current in reset, `dco_clk` low (nA) | 5.7 | 44 | 1.2 |
| `div_rst` release to first `div_clk` edge, N = 6 (ns) | 3.60 | 3.80 | 3.47 |
| `div_rst` release to first `div_clk` edge, N = 8 and 10 (ns) | 5.78 | 6.02 | 5.61 |
| `dco_clk` edge that gives the first `div_clk` edge, N = 6 / 8 / 10 | 3rd / 5th / 5th | 3rd / 5th / 5th | 3rd / 5th / 5th |
| latency from that edge to `div_clk`, N = 6 / 8 and 10 (ns) | 0.68 / 0.85 | 0.89 / 1.12 | 0.54 / 0.68 |
| highest input frequency, first cell (GHz) | 2.2 | 1.85 | 3.0 |

The highest input frequency comes from a sweep outside the bench at N = 15, where every cell swallows a period. It is the last frequency in steps of 0.1 to 0.2 GHz at which the ratio was still 15. The limit is the modulus path from cell 2 back into the modulus flop of cell 1, which must settle within one input period after `fo1` rises. At N = 8, where no cell swallows, the divider still counted right at 2.6 GHz at the slow corner.

## Crossings

The bench was run once outside signoff at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C. Every ratio was right at both input frequencies. The duty stayed between 51.9 % and 68.4 %, and the latency at N = 10 was 1.09 ns (ss, cold) and 0.83 ns (ff, hot). The VDD current at 1.0 GHz and N = 10 was 182 uA and 198 uA. The divider contains no kit resistor or capacitor, so there is no crossing of passives against transistors.

## Limitations

- `div_clk` is loaded by a kit `inv_2` and 10 fF. The bench must be run again with the TDC line input once it exists.
- The rising edge of `div_clk` passes through up to three cells and three kit cells, so the latency is 0.5 to 1.1 ns. It is fixed at a given corner, but its supply sensitivity adds to the period jitter and must be seen in the `period` bench.
- Cell 3 keeps toggling below N = 8, although its output is not used.
- The duty of N other than 6, 8 and 10 has not been simulated on transistors.
