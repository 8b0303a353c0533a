# Counters: window one reference cycle short

The first directed test of the sequence read a gain count of 305 where the behavioural DCO gave 306.05 edges in 256 reference cycles, and a 32-cycle search count of 32 for a band that runs at 31.6. The counter opened its gate one cycle after `active` rose, but closed it on the cycle that followed the fall of `window`. The gate was therefore 255 cycles long for a 256-cycle window.

The gate now follows a registered copy of `window`, so that it opens and closes one cycle late and keeps the window's length. `active` still rises one cycle ahead of the gate, so the counting domain leaves reset with a steady 0 at its synchroniser. The test checks every count against the model within one edge.
