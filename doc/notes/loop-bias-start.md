# DCO bias slow to start inside the loop

A debug run of the loop bench's transistor deck at tt showed the DCO held still for 25 ns after `dco_start` rose and then running 20 % slow for another 40 cycles. The logic's outputs are all low at the operating point, so the bias starts when `bias_en` rises, and `ibias` then charges the gates of the DCO's input diode and DAC units (several pF of long LVT devices) with 20 uA. `ibias` was still rising 60 ns after `bias_en`.

Fix: the bench waits 8 reference cycles from reset to the start, as the sequencer's bias state will (32 cycles in the plan), so the DCO starts from a settled bias. A faster bias start would need a start-up pulse that charges the DAC gates.
