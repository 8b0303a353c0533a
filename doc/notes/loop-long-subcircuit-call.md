# Loop bench: supply nodes past the hundredth token of a call

With the DAC lines, `igla_analog` has 105 ports, and the loop bench's transistor deck calls it with the supplies last (`... seg31_b VDDA VDD 0 igla_analog`). The first run of the loop bench at tt then reported that the DCO never started. The waves showed `ref_clk` flat at 0 and no current in `vdd` or `vdda`, and the operating point listed two extra nodes named `{vdd}` and `{vdda}`.

ngspice (version 45 here) reads a node of a subcircuit call that lies past about the hundredth token as a parameter when it has the name of a parameter, and turns it into a node named after the expression. The deck's header defines the parameters `vdd` and `vdda`, so the analog top was connected to two new, floating nodes in place of its supplies. A short deck shows the limit: a call with 98 nodes ahead of `VDD` connects it, and one with 99 does not. The subcircuit's own port list is not affected, and neither are nodes with other names.

The deck now names the supply nodes `VDD_ANALOG` and `VDDA_ANALOG`, which match no parameter. Any other deck that calls `igla_analog`, or another subcircuit with about a hundred ports, must keep parameter names out of its node list.
