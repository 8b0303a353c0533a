# DAC bench that ran every corner at 1.8 V

The first `dac` deck set `.param vdd=1.8` and `.param vdda=1.8` near its top, like the other decks. signoff writes the corner's supply as `.param` lines ahead of the deck, and ngspice keeps the last definition of a parameter, so the deck's own values replaced 1.71 V at slow and 1.89 V at fast. A two-line scratch deck confirms that ngspice keeps the later value.

Fix: the `dac` deck no longer sets `vdd` or `vdda`, so it always runs at the corner's supplies. The other decks that set them have the same hazard.
