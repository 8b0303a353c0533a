# Behavioural loop: settling band inside the limit cycle

The settling band of bench `loop_behav` was first 0.6 tau (15 ps at tau = 25 ps). In a hand run with `kdco` at 80 kHz the loop settled after the step in 60 ns, but the limit cycle later reached 15.5 ps, so the bench reported 460 ns. The limit cycle passes the dead zone (tau/2) by the drift of the cycle or two that pass before a correction lands.

The band is now 0.75 tau. Every run of the variation table in the note on the behavioural loop then reports the settling of the step and not the limit cycle.
