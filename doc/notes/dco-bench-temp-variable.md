# DCO bench: loop variable named temp

The first tt run of the new `dco` bench logged `Error: bad type given for option temp` three times, once for each temperature of the held-code drift, and signoff voided the run. The drift loop was written as `foreach temp -40 27 105` followed by `option temp=$temp`. ngspice takes a control variable named `temp` as the simulator option of that name, which `foreach` sets to a string. A scratch deck with the same loop under another variable name ran without the error.

The loop variable is now `drift_temp`. The run log shows the three drift temperatures in turn and the corner's own temperature again before the next band.
