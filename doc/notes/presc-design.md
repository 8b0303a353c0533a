# Calibration prescaler

## Design

The prescaler divides the TDC ring (`ring_clk`) by 32 so that the logic can count it against the reference. It is five ripple toggle flip-flops, each the same leaf cell (`tspc_t`). Each stage is clocked by the output of the one before it, so only the first stage sees the full ring frequency of up to 3.5 GHz at the fast corner.

| port | direction | function |
|---|---|---|
| `ring_clk` | in | TDC ring, about 2.1 GHz at tt |
| `cal_en` | in | 1 lets the prescaler run, 0 holds it static |
| `presc_clk` | out | `ring_clk` / 32 to the counter in the logic |
| `VDD`, `VSS` | supply | 1.8 V logic supply and ground |

`tspc_t` is a nine-transistor TSPC flip-flop whose inverted output from the third stage is fed back as its own data input, so it toggles on every rising clock edge. A NAND gate and an inverter in front of it pass the clock only while `en` is high, and an inverter restores `q`, which clocks the next stage. The cell is 18 transistors.

With `cal_en` low the internal clock of every stage stays low. The third-stage node, which floats in that phase, is then held high by a small PMOS gated by `en`. Every node is driven, so the prescaler can stay off for any length of time without a node drifting to mid-rail. `presc_clk` is then low. When `cal_en` rises, the first rising edge of `ring_clk` brings `presc_clk` high, and every following period is exactly 32 input periods.

## Results

All figures come from the schematic, bench `presc`. `ring_clk` is a pulse source with 50 ps edges through a kit `inv_4`. `presc_clk` is loaded by a `clkbuf_1` and 10 fF, standing in for the counter clock in the logic. `cal_en` is low for the first 10 ns, with `ring_clk` running, and then high. The ratio is taken over three output periods.

| figure | tt | slow | fast |
|---|---|---|---|
| ratio, 2.1 GHz | 32.0 | 32.0 | 32.0 |
| ratio, 3.5 GHz | 32.0 | 32.0 | 32.0 |
| VDD current, 2.1 GHz (uA) | 236 | 232 | 241 |
| VDD current, 3.5 GHz (uA) | 391 | 378 | 400 |
| VDD current, `cal_en` = 0 and `ring_clk` at 2.1 GHz (uA) | 0.90 | 0.93 | 0.87 |
| highest `presc_clk` level, `cal_en` = 0 (uV) | 9 | 13 | 8 |
| highest input frequency (GHz) | 5.0 or more | 4.5 or more | 5.0 |

The highest input frequency comes from a sweep outside the bench, with the same kit `inv_4` in front. At the fast corner the ratio was still 32 at 5.0 GHz and wrong at 5.5 GHz. At tt and slow the sweep stopped at 5.0 and 4.5 GHz with the ratio still right.

With `cal_en` low the current is the gate charge of the clock NAND, which keeps toggling with `ring_clk`.

## Crossings

The bench was run once outside signoff at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C. The ratio was 32 at 2.1 and 3.5 GHz in both cases. The current at 2.1 GHz was 218 uA and 231 uA, and with `cal_en` low it was 0.82 uA and 2.26 uA. The prescaler contains no kit resistor or capacitor.

## Limitations

- `ring_clk` is driven by a kit `inv_4`. The bench must be run again behind the TDC ring multiplexer once it exists.
- The leakage with both `cal_en` and `ring_clk` static has not been measured on its own. The `standby` bench covers it with the rest of the analog blocks.
