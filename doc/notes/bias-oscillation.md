# Bias: the temperature-shaped bias oscillates under the DAC's load

The bias with a res_high_po across its diode (the version described in the notes on the bias over temperature and on the DCO range) met its own bench, but in the block characterisation its output current swung between 18 and 41 uA at about 59 MHz and never settled. That run has `ibias` loaded by the DCO's DAC with the DCO stopped, as in BIAS and WAKE. Runs at 0.1 ns steps and with the gear method gave the same swing, so it is an oscillation of the circuit and not of the integration.

The loop and model benches both start with that measurement, so neither could run on it. We went back to the constant-gm bias and the band bank and stage sizes that go with it, whose range, overlap and loop results are those of the earlier runs. The shaped bias needs compensation for the DAC's capacitive load before it comes back, and the warm-up case stays open until then.
