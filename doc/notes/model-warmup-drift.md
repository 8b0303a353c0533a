# Model: warm-up in lock fails at the measured temperature coefficient

All four warm-up cases lose lock with the parameters that the blocks bench measured at tt (`signoff sim signoff/igla.toml model --corner tt`, schematic). The held-code temperature coefficient there is 2187 ppm per C, so the DCO moves by about 32 % of f between -40 and 105 C, while a lock at either edge of the acquisition window leaves 20 % of the fine span, some 5.5 % of f. The fine code reaches 0 or 2047 and the loop falls back to SEARCH.

| case | start | fine code range seen | result |
|---|---|---|---|
| `warmup_cold_low` | -40 C, fine 409 | 0 to 479 | lock lost, code at an end |
| `warmup_cold_high` | -40 C, fine 1638 | 0 to 1747 | lock lost, code at an end |
| `warmup_hot_low` | 105 C, fine 409 | 365 to 1674 | lock lost |
| `warmup_hot_high` | 105 C, fine 1638 | 1557 to 2047 | lock lost, code at an end |

The committed parameter sets give 2185 (tt), 2245 (slow) and 1938 (fast) ppm per C, and the warm-ups fail at all three corners in the same way.

The cause is the bias, whose constant-gm current still rises with temperature. The plan holds the drift between any two temperatures to about 4 % of f. The cases stay in and fail until a temperature-flat bias is measured.
