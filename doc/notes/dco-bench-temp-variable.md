# DCO bench: loop variable named temp

The first tt run of the new `dco` bench logged `Error: bad type given for option temp` three times, once for each temperature of the held-code drift, and signoff voided the run. The drift loop was written as `foreach temp -40 27 105` followed by `option temp=$temp`. In ngspice control, setting a variable that has the name of a simulator option also sets that option, and `foreach` sets its variable as a string, which the `temp` option does not accept.

The loop variable is now `drift_temp`. The run log shows the three drift temperatures in turn and the corner's own temperature again before the next band.
