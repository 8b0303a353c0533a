# Co-simulation: Icarus abort on a string read by $fscanf

The first image with the settings reader aborted under ngspice with `%load/v error: Net arg not a signal? vvp_fun_signal_string_sa` as soon as the loop deck started. The wrapper read each name with `$fscanf(file, "%s %f", name, value)` into a `string` variable and then compared it in a `case` statement. Icarus 13 compiled this without a message but could not run it.

The name is now read into a packed vector of 16 characters, and the `case` compares it with string literals. The wrapper test in `tests/test_rtl.py` runs the reader on a good, a short and an unknown settings file.
