# DCO band step too large at the fast end

With 2 x 2 um unit capacitors (about 9.5 fF) in the band bank, the step from band 0 to band 1 was 20 % in a scratch run at tt with an ideal 20 uA bias (schematic), and band 15 at fine 0 fell to about 300 MHz. A step that large is wider than the acquisition window of a band (the middle 60 % of a fine span near 30 %), so the windows of bands 0 and 1 would not have met.

The unit was too large against the fixed load of a node, which is only about 45 fF at band 0. We cut the unit to 1.5 x 1.5 um (about 5.6 fF). The step from band 0 to band 1 is now about 12 % at tt, and the total range still reaches below 410 MHz in band 15.
