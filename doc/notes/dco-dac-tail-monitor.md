# DAC bench monitor that bent the steps

The first `dac` bench read the tail current from a fourth `dco_stage` with its input tied to its output. At its switching point both switches act as diodes in series with the tails, which pushed the tails out of saturation. The monitor then swung only from 95 to 107 uA over the whole code range, and the nominal tracking steps of the binary DAC read 0.5 to 1.6 LSB.

Fix: the monitor stage now has its input low, so its PMOS switch is fully on and sources the PMOS tail current into a kit NMOS diode (four 5/0.5 um devices). The tail stays in saturation, and the monitor reads 241 uA at fine 0 and 426 uA at fine 2047 at tt, about 6.5 times the control current as designed.
