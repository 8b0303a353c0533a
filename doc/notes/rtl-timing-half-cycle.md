# Logic: half-cycle path from the TDC capture

The first RTL captured the raw `tdc_q` on the falling edge and then counted the ones, multiplied `kp` by the error, added it to the integrator and clamped the sum before the rising edge. A quick OpenSTA run on a Yosys netlist mapped to the ss_100C_1v60 Liberty (ideal clocks, no sizing) showed that path at 18.9 ns against the 5 ns half cycle, a slack of -14.2 ns. The multiplier and two ripple-mapped adders were in series with the count.

The count now sits ahead of the capture flops, which take a one-hot code, since `tdc_q` is stable about 4 ns before the falling edge. The filter computes `fine` for all nine codes during the cycle, and the captured code only selects one. The integrator step is registered and applied one edge later. The same check then gives +1.2 ns on the half-cycle path and +0.1 ns from `tdc_q` to the capture, and the worst path is a full-cycle one.
