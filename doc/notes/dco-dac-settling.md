# DAC units that discharged when switched off

The first transistor check of the loop bench at tt started the DCO 20 ns after the preset code reached the DAC and saw its period fall from 1.30 ns to 1.05 ns over 25 cycles, so the first feedback edge came 2.7 ns late and the check failed. A scratch step of the fine code from 888 to 920 at band 3 (tt, DCO with bias, divider and output buffer) showed the cause: the period first dropped 6 % below its final value and took about 12 cycles to settle, because a unit that is switched off lets its stack of long LVT devices discharge, and the stack recharges through its own nanoamp current when it is switched back on.

Fix: every unit now carries a dump switch (an NMOS from VDDA, driven by the inverted fine bit), so an off unit keeps sinking its current and its stack stays biased. The same step now gives a 3 % glitch of the other sign that settles within 6 cycles. A slow tail of about 0.1 % over 30 ns remains, which the integrator takes up. The glitch at a carry is the subject of the period bench, which is not built yet.
