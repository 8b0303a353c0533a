# Model: unknown test on a concatenation

The first DCO model that read the DAC lines tested them with `$isunknown({fine_line, seg})` before forming the code. Its own testbench then printed a FAIL line at the first code step and the code went unknown, although every line was known and the lines were a valid thermometer code.

The cause is Icarus (version 13.0 here). `$isunknown` of the 37-bit concatenation returned 1 although every bit was known, while the same test on each vector alone returned 0. In a short test, concatenations of 33 and 38 bits failed the same way, while one of 32 bits, one of 47 bits and a single 41-bit vector gave the right answer, so the error depends on the width.

The model now tests each vector by itself (`$isunknown(fine_line) || $isunknown(seg)`). The DCO model's testbench runs with valid lines and must print no FAIL line, and with a segment dropped under a higher one and with a complement equal to its line, and must print exactly one.
