# Reference buffer

## Design

The reference buffer squares up `REF_IN` into two clocks. `ref_clk` runs whenever `REF_IN` does and clocks the logic, including in standby. `ref_tdc` feeds the TDC replica and is held low while `tdc_en` is low.

| port | direction | function |
|---|---|---|
| `REF_IN` | in | 100 MHz reference from a 100 ohm source, 200 ps edges |
| `tdc_en` | in | 1 passes the reference to `ref_tdc`, 0 holds `ref_tdc` low |
| `ref_clk` | out | always-on logic clock (a `clkbuf_4` input and 20 fF of wire) |
| `ref_tdc` | out | gated clock to the TDC replica |
| `VDD`, `VSS` | supply | 1.8 V logic supply and ground |

The always-on path is two `inv_1` cells in series. Because the reference keeps running in standby, everything on this path that switches from VDD must stay below 30 fF (5.4 uA at 100 MHz and 1.8 V). The wire and the `clkbuf_4` input account for about 22 fF of that, so both inverters are the smallest in the library.

The gated path is a `nand2_1` followed by an `inv_4`. `REF_IN` drives the bottom NMOS of the NAND and `tdc_en` the top one. With `tdc_en` low the NAND output is held high by its PMOS, and the toggling input only moves the node between the two NMOS devices, which is tied to ground or floating. The gated path then draws no charge from VDD apart from the gate charge that the off-chip source supplies.

## Results

All figures come from the schematic, bench `refbuf`. `REF_IN` is a 100 MHz pulse source with 200 ps edges behind 100 ohm. `ref_clk` is loaded by a `clkbuf_4` and 20 fF, and `ref_tdc` by an `inv_4` and 20 fF, standing in for the TDC replica. Delays are from `REF_IN` at the pin to the output at half of VDD, and edges are 10 to 90 %.

| figure | tt | slow | fast |
|---|---|---|---|
| `ref_clk` duty (%) | 49.5 | 49.4 | 49.4 |
| delay to `ref_clk`, rise / fall (ps) | 219 / 165 | 270 / 205 | 193 / 135 |
| delay to `ref_tdc`, rise / fall (ps) | 186 / 195 | 245 / 234 | 149 / 170 |
| `ref_clk` rise / fall (ps) | 345 / 139 | 414 / 197 | 318 / 101 |
| `ref_tdc` rise / fall (ps) | 134 / 78 | 169 / 102 | 119 / 66 |
| VDD current, `tdc_en` = 1 (uA) | 12.2 | 11.7 | 12.8 |
| VDD current, `tdc_en` = 0 (uA) | 4.64 | 4.42 | 4.87 |
| switched capacitance, `tdc_en` = 0 (fF) | 25.8 | 25.8 | 25.8 |

With `tdc_en` low, `ref_tdc` stays below 0.4 mV at every corner. The duty of `ref_clk` is the same with `ref_tdc` running or gated.

## Crossings

The bench was run once outside signoff at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C, and with each transistor corner against the opposite resistor and capacitor corner. The lowest duty was 48.8 % (ss at -40 C), where the `ref_clk` rising edge is slowest (489 ps). The gated supply current stayed between 4.36 and 4.87 uA.

## Limitations

- The slow rising edge of `ref_clk` comes from the `inv_1` PMOS driving 22 fF. The logic's clock tree buffers it, and the duty stays inside 50 ± 3 %, so we keep the small cell for the standby budget.
- `ref_tdc` is loaded by a kit `inv_4` in place of the TDC replica. The delay and edge figures must be run again with the replica once it exists.
