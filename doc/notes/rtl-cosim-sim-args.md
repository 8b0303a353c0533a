# Co-simulation: settings cannot pass through sim_args

The first hand run of the behavioural loop deck passed the constant inputs as plusargs, for example `"+kp={kp*64}"` in the `sim_args` of the `d_cosim` model. The wrapper printed 0 for every value that came from a parameter. `listing expand` showed that ngspice substitutes the parameter but splits the string into two words (`+kp=` and `1.664000000000000e+02`), so the plusarg arrived empty. A second attempt with `"+settings=igla_settings.txt"` stopped the deck with "Undefined parameter", because the text after `=` is read as an expression.

The vector ports could not carry the settings either. The `ivlng` interface keeps one 32-bit word for each port, and the settings alone need 35 bits.

The fix is a settings file. The deck writes `igla_settings.txt` from its `.control` block with values from `.csparam`, and the wrapper reads it at time 0 and stops on a missing or unknown name.
