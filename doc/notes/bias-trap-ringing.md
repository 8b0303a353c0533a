# Bias: off current read from a trap residue

The first tt run of bench `bias` reported 5.4 uA from VDDA with `bias_en` low, against a limit of 1 uA. Every node of the cell was at its rail at that time. The VDDA current alternated in sign from one time step to the next (plus and minus 9.4 uA), which is the known trapezoidal-rule residue after a fast edge, and the single sample used by the measure caught one polarity.

The bench now averages every current over a window of 45 to 90 ns. The off current then reads 0.5 nA at tt.
