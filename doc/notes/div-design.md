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

Each `div23` holds two TSPC flip-flops on the rising edge of its input clock, and a cell is 43 transistors:

- The swallow flop has D = NOR(`fo`, `mod_out`·`p`). Its output `fo` is high for exactly one input period and clocks the next cell.
- The modulus flop has D = `mod_in`·`fo`. Its output `mod_out` is high for one input period once per output cycle and goes back to the previous cell.

A cell divides by 2, or by 3 in the one cycle in which `mod_out` and `p` are both high. This is the four-latch cell of the reference reduced to two edge-triggered flops. Each flop is the nine-transistor TSPC form, with its logic merged into the first stage as a complex gate under the clocked PMOS. A flop output comes from the third stage inverted, so the gates use `q1b` and `mb` directly and an inverter restores `fo` and `mod_out`.

`div_clk` rises with the modulus output of the last active cell (`mod3`, or `mod2` below N = 8). When the last cell divides by 3 that pulse covers only a third of the cycle. A kit flop (`dfrtp_1`) then delays it by one `fo1` period, and an `a21o` joins the two (`div_clk_int`), which stretches the high time by two or three input periods. An `and2_4` drives the TDC line, gated by `div_clk_en` after reset. The kit cells in `div_ext` see at most `fo1`, which is half the input rate.

| N | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| high time (input periods) | 2 | 3 | 4 | 5 | 4 | 5 | 6 | 7 | 6 | 7 | 8 | 9 |

The high time of `div_clk` therefore lies between 50 % and 71 % of its period. These counts come from a cycle model of the chain. The transistor bench checks N = 6, 8 and 10.

## Reset and first edge

The DCO is held stopped while `div_rst` falls, and it starts on a reference edge one reference period later. The first rising edge of `div_clk` must come from the N-th rising edge of `dco_clk`, so that it lands near the next reference edge after the fixed DCO start delay and divider latency.

While `div_rst` is high, a NAND gate at the clock input of every cell holds its internal clock low, and each flop output node is driven only by its reset devices. The reset puts the chain one `fo1` edge before an output edge:

| flop | reset value |
|---|---|
| `fo1`, `fo3` | 1 |
| `fo2` | inverse of `div_n3` (`n3b`) |
| `mod1`, `mod2`, `mod3` | 0 |
| stretch flop (`mod_late`) | 0 |
| output enable (`div_clk_en`) | 0 |

The reset value of `fo` comes from the static input `fo_init`. Two stacks on `q1b` set it, a PMOS pair (`rstb`, `fo_init`) to VDD and an NMOS pair (`rst`, `fo_init`) to VSS, and both are off outside reset. The modulus flop keeps its PMOS keeper, so `mod_out` resets to 0. Every node is driven in reset, so the divider can stay there indefinitely and draws only leakage.

When `div_rst` falls, the clock gate of cell 2 opens with `fo1` already high, which acts as the missing `fo1` edge. Cell 2 steps once, and cell 3 with it from N = 8, which leaves the chain in its state just after an output edge. `div_clk_int` rises at that point, as on every output edge. A `dfrtn_1` reset by `div_rst` sets `div_clk_en` on the falling edge of `div_clk_int`, so the `and2_4` hides this first pulse and `div_clk` stays low. The chain then runs as in steady state. The first rising edge of `div_clk` follows the N-th `dco_clk` edge by the normal latency, the first pulse has the normal high time, and every period is N.

Below N = 8 the last active cell is cell 2, so `fo2` resets high and the release step raises `mod2`. `fo2` falls again one clock-to-output delay after the gate opens, which gives cell 3 a short clock pulse. Cell 3 is unused below N = 8, so that pulse does no harm.

`div_rst` must fall while `dco_clk` is low. The release step is the normal path from a rising `fo1` into cell 1, so the first `dco_clk` edge must follow the release by at least the time that path is given in operation, about one input period. The bench leaves 0.85 ns, and the stopped DCO leaves a whole reference period.

## Results

All figures come from the schematic, bench `div`. `dco_clk` is a pulse source with 50 ps edges through two kit `inv_4`, and it starts 0.85 ns after `div_rst` falls. `div_clk` is loaded by an `inv_2` and 10 fF, standing in for the TDC line. Duty is the high time at half of VDD. The bench finds the `dco_clk` edge that gives the first `div_clk` edge from the first-edge times at both input frequencies, because the latency can exceed one input period. The current is the average from VDD over four output periods at 1.0 GHz and N = 10.

| figure | tt | slow | fast |
|---|---|---|---|
| ratio at N = 6, 8, 10, 1.0 and 1.5 GHz | 6, 8, 10 | 6, 8, 10 | 6, 8, 10 |
| duty at N = 6 / 8 / 10, 1.0 GHz (%) | 66.2 / 52.0 / 61.6 | 66.0 / 52.6 / 62.1 | 66.2 / 51.6 / 61.2 |
| duty at N = 6 / 8 / 10, 1.5 GHz (%) | 65.8 / 53.0 / 62.4 | 65.7 / 53.9 / 63.1 | 66.1 / 52.3 / 61.9 |
| VDD current, 1.0 GHz, N = 10 (uA) | 202 | 197 | 207 |
| power, 1.0 GHz, N = 10 (uW) | 363 | 337 | 392 |
| VDD current in reset, `dco_clk` low (nA) | 5.7 | 43 | 1.2 |
| `dco_clk` edge that gives the first `div_clk` edge, N = 6 / 8 / 10 | 6th / 8th / 10th | 6th / 8th / 10th | 6th / 8th / 10th |
| latency from that edge to `div_clk`, N = 6 / 8 / 10 (ns) | 0.72 / 0.90 / 0.90 | 0.96 / 1.18 / 1.18 | 0.57 / 0.71 / 0.71 |
| `div_rst` release to first `div_clk` edge, N = 6 / 8 / 10 (ns) | 6.64 / 8.81 / 10.81 | 6.85 / 9.08 / 11.08 | 6.50 / 8.64 / 10.63 |
| highest `div_clk` level before its first edge (mV) | 2.3 | 3.3 | 2.2 |
| highest input frequency, first cell (GHz) | 2.2 | 1.8 | 2.9 |

A sweep of every N from 4 to 15 outside the bench (schematic, same source and load) was run at tt at 1.0 and 1.5 GHz and at the slow corner at 1.5 GHz. Every ratio was right, the first `div_clk` edge came from the N-th `dco_clk` edge with a latency of 0.71 to 1.18 ns, and the first pulse was within 0.02 input periods of the later ones. The duty ranged from 46.6 % (N = 12, slow) to 71.0 % (N = 7, tt, 1.0 GHz). It falls below the 50 % of the cycle count at N = 12 because the rising edge of `div_clk` has a longer path than the falling edge.

The highest input frequency comes from the same kind of sweep at N = 15, where every cell swallows a period. It is the last frequency tried at which the ratio was still 15, and the next one tried failed (2.4 GHz at tt, 1.85 GHz slow, 3.0 GHz fast). The limit is the modulus path from cell 2 back into the modulus flop of cell 1, which must settle within one input period after `fo1` rises. The reset stack adds one drain to `q1b`, which costs a few percent here. At the slow corner the schematic without it still counted right at 1.85 GHz in the same deck.

## Check at the DCO's top frequency

The DCO now reaches 1.53 GHz at tt, 1.06 GHz at slow and 2.25 GHz at fast (bench `dco`, schematic). The `div` deck was run once outside signoff with its input at 1.7 and 1.9 GHz at tt and at 2.5 and 2.7 GHz at fast, with the same source and load. N = 6, 8 and 10 divided correctly at both frequencies at both corners, with a duty cycle of 53.4 to 65.8 % at tt and 53.9 to 65.7 % at fast. The bench's own 1.5 GHz run covers the slow corner's top.

## Crossings

The bench was run once outside signoff at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C. Every ratio was right at both input frequencies, and the first `div_clk` edge came from the 6th, 8th and 10th `dco_clk` edge. The duty stayed between 51.6 % and 67.5 %, and the latency at N = 10 was 1.15 ns (ss, cold) and 0.88 ns (ff, hot). The VDD current at 1.0 GHz and N = 10 was 183 uA and 200 uA. The divider contains no kit resistor or capacitor, so there is no crossing of passives against transistors.

## Limitations

- `div_clk` is loaded by a kit `inv_2` and 10 fF. The bench must be run again with the TDC line input once it exists.
- The rising edge of `div_clk` passes through up to three cells and three kit cells, so the latency is 0.6 to 1.2 ns. It is fixed at a given corner, but its supply sensitivity adds to the period jitter and must be seen in the `period` bench.
- Cell 3 keeps toggling below N = 8, although its output is not used.
- N other than 6, 8 and 10 is checked only by the sweep outside the bench, and not at the fast corner.
- Below N = 8, cell 3 sees a short clock pulse when `div_rst` falls and may start in any state. This is harmless only because its outputs are unused there.
