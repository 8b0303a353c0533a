# Output buffer

## Design

The output buffer gates `dco_clk` onto `CLK_OUT` so that the clock starts and stops only with whole pulses. The cell is built from kit standard cells on VDD:

- two `dfxtp_1` flops clocked by `dco_clk` synchronise `out_en`, which comes from the reference-clock logic and has no fixed phase to the DCO;
- a `dlxtn_1` latch, open while `dco_clk` is low, passes the synchronised enable to `gate_en`;
- a `nand2_1` combines `gate_en` with `dco_clk`;
- three clock inverters (`clkinv_2`, `clkinv_8`, then two `clkinv_16` in parallel) drive `CLK_OUT` into 200 fF.

The second flop changes its output just after a rising edge of `dco_clk`, while the latch is closed. The new value reaches `gate_en` during the following low phase, when the NAND output is forced high anyway. The first or last pulse on `CLK_OUT` is therefore always a full high phase. This relies on the flop's clock-to-Q delay plus the latch delay fitting inside one period of `dco_clk`, which must be checked again if the buffer is used above 1.0 GHz.

| port | direction | function |
|---|---|---|
| `dco_clk` | in | DCO clock, VDD level |
| `out_en` | in | 1 passes the clock, 0 holds `CLK_OUT` low |
| `CLK_OUT` | out | gated clock into 200 fF |
| `VDD`, `VSS` | supply | 1.8 V logic supply and ground |

`CLK_OUT` follows `out_en` after two to three rising edges of `dco_clk`. The input load on `dco_clk` is four standard-cell inputs.

## Results

All figures come from the schematic, bench `outbuf`. The bench drives `dco_clk` at 1.0 GHz from a pulse source with 50 ps edges through two kit inverters, and toggles `out_en` twelve times within 30 ps of a rising or falling edge of `dco_clk`. Pulse widths are shares of the 1 ns period at half of VDD. Edges are 10 to 90 %. Power is the average from VDD over nine cycles with the clock running.

| corner | shortest high (%) | shortest low (%) | rise (ps) | fall (ps) | VDD power (mW) |
|---|---|---|---|---|---|
| tt | 53.3 | 46.6 | 88 | 81 | 1.15 |
| slow | 54.3 | 45.6 | 114 | 120 | 1.04 |
| fast | 53.1 | 46.9 | 77 | 61 | 1.27 |

No toggle produced a shortened pulse, so the shortest pulses are the normal high and low phases. Their 53 / 47 split is the rise and fall asymmetry of the driver chain.

## Crossings

The bench was run once outside signoff at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C, and with each transistor corner against the opposite resistor and capacitor corner. The shortest pulse was 45.0 % of the period (low phase, ss at -40 C), the slowest edge 120 ps and the highest power 1.27 mW.
