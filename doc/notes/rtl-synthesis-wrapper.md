# Synthesis: the co-simulation wrapper broke read_slang

With the co-simulation wrapper in `rtl/`, `yosys -p "read_slang rtl/*.sv; synth -top igla_ctrl"` failed during elaboration. slang reported `$value$plusargs`, `$rtoi` and the `real` variable of the wrapper as unsupported, although the wrapper is not part of `igla_ctrl`.

The wrapper body now sits inside `ifndef SYNTHESIS`, which slang defines under Yosys. The same command then reads every file with no warning. Icarus does not define the macro, so the co-simulation image is unchanged.
