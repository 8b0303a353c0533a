# Co-simulation of the control logic in ngspice

The RTL runs inside ngspice through the XSPICE `d_cosim` model and Icarus (`simulation="ivlng"`). The bench-side wrapper `igla_cosim` (`rtl/igla_cosim.sv`, timescale 1 ps) gives the simulator one input vector and four output vectors. A `d_cosim` port carries at most 32 bits, and the 74 DAC lines and 19 other outputs need 93, so the DAC lines leave in three vectors of their own ahead of the rest. Icarus hands the ports to ngspice in the order of their declaration, and the deck lists the outputs as one run of nodes in that order. The ports use ascending ranges, so node k of a vector in the deck is bit k of the vector in the wrapper.

## Build

`make rtl` (also part of `make all`) compiles the image:

    iverilog -g2012 -s igla_cosim -o build/cosim/igla_cosim.vvp rtl/igla_cosim.sv rtl/igla_ctrl.sv ...

The wrapper is compiled first, so its timescale covers every module. The image needs `ivlng.so`, `ivlng.vpi` and `libvvp.so` from the ngspice library folder.

## Vectors

| `din` bit | signal |
|---|---|
| 0 | `ref_clk` |
| 1 | `rst_n` |
| 2 to 9 | `tdc_q[7]` to `tdc_q[0]` |
| 10 | `div_clk` |
| 11 | `presc_clk` |

The outputs follow the wrapper's port order, and their nodes in the deck run on from one vector to the next.

| vector | bits | signal |
|---|---|---|
| `dout_fine` | 0 to 5 | `fine_line[0]` to `fine_line[5]` (pins `fine0` to `fine5`) |
| `dout_fine` | 6 to 11 | `fine_line_b[0]` to `fine_line_b[5]` (pins `fine0_b` to `fine5_b`) |
| `dout_seg` | 0 to 30 | `seg[1]` to `seg[31]` (pins `seg1` to `seg31`) |
| `dout_seg_b` | 0 to 30 | `seg_b[1]` to `seg_b[31]` (pins `seg1_b` to `seg31_b`) |
| `dout` | 0 to 3 | `band[3]` to `band[0]` |
| `dout` | 4 to 7 | `div_n[3]` to `div_n[0]` |
| `dout` | 8 | `div_rst` |
| `dout` | 9 | `dco_start_req` |
| `dout` | 10 | `dco_en` |
| `dout` | 11 | `tdc_en` |
| `dout` | 12 | `bias_en` |
| `dout` | 13 | `cal_en` |
| `dout` | 14 | `out_en` |
| `dout` | 15 | `lock` |
| `dout` | 16 | `lock_lost` |
| `dout` | 17 | `err_search` |
| `dout` | 18 | `err_cal` |

The binary `fine[10:0]` does not leave the wrapper. The TRACK line below still prints it.

## Settings

The configuration reaches the logic through its own register bus. At time 0 the wrapper reads a list of register writes from `igla_settings.txt` in the run folder, or from the file named by the plusarg `+settings=FILE`. Each line is `write ADDR VALUE`, with the address and the value in decimal or in hex with a leading `0x`. The wrapper drives the bus as a master whose outputs change on the rising edge of `ref_clk`. The first setup cycle starts on the third rising edge after `rst_n` rises, the writes follow back to back in the order of the file, and each takes two cycles. The first one therefore takes effect on the fifth edge after the release.

A missing file, a line that does not start with `write`, a missing or malformed number, an address above 15 or a value above 0xFFFF stops the simulation with `$fatal`, so no run goes ahead on a half-read file.

A line `load ADDR VALUE` places the value in the register as the reset releases, with no bus cycle, so that a run starts with its settings in place. The loop bench's transistor runs load DIV_N, BAND_OVR, FINE_OVR, the three counts, BIAS_WAIT 17 and CTRL with every override (0x1D). The bias wait is kept at 17 rather than the single cycle that the RTL allows, because a DCO started sooner after `bias_en` runs over 1 % away from its later frequency (note on the bias wait of the loop bench). With KP's 72 cycles the DCO then starts on reference edge 94 of the deck.

The loop bench's model runs (`benches/loop_model.sv`) write the same registers over the bus, DIV_N, BAND_OVR, FINE_OVR, the three counts, CTRL and BIAS_WAIT in that order. The IP starts by itself after reset, so CTRL must come before BIAS_WAIT, and BIAS then ends on the last write with the overrides in place. The deck writes the file from its `.control` block before `run`, with values from `.csparam`:

    .csparam ring_code={c_ring} low_code={c_low} high_code={c_high}
    ...
    echo write 7 $&ring_code >> igla_settings.txt
    echo write 0 0x1d >> igla_settings.txt

This works because `d_cosim` starts the Icarus engine at the start of the analysis and not while the netlist is read. When TRACK begins, the wrapper prints the band, the fine code and the Kp that the logic computed (`igla_cosim: TRACK at ... ps with band B fine F kp K`), which the loop bench reports.

## Instance in a deck

The lines below come from `benches/loop_behav.sp`. The clock, the reset and an idle `presc_clk` reach the wrapper through an `adc_bridge`, the TDC code and `div_clk` come straight from XSPICE gates, and every bridge has 10 ps delays and edges.

    aref_in [ref_a rst_a presc_a] [ref rst_n presc_clk] to_logic
    acosim [ref rst_n q7 q6 q5 q4 q3 q2 q1 q0 div_clk presc_clk]
    + [fine0 fine1 fine2 fine3 fine4 fine5 fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b
    +  seg1 seg2 ... seg31 seg1_b seg2_b ... seg31_b
    +  band3 band2 band1 band0 div_n3 div_n2 div_n1 div_n0
    +  div_rst dco_start_req dco_en tdc_en bias_en cal_en out_en lock lock_lost
    +  err_search err_cal] igla_ctrl
    .model igla_ctrl d_cosim simulation="ivlng" delay=10p
    + sim_args=["$ROOT/build/cosim/igla_cosim.vvp"]
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
    .model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

A transistor deck drives the outputs through a `dac_bridge` with `out_high={vdd}` and 10 ps edges instead of the unit levels used for the behavioural models. Note that `adc_bridge` decides only at accepted time points, so a `tdc_q` bit taken from transistors can move by one time step. The falling-edge capture keeps that half a cycle away from the sample.
