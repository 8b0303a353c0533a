# DAC fingers of 0.42/20 um that failed at slow

The first segmented DAC used fingers of 0.42/20 um nfet_01v8, a binned size of the kit model. It ran at tt, but the `dac` bench at slow never found an operating point: ngspice reported a singular matrix at the drain of the unit diode, and gmin and source stepping failed. A single 0.42/20 um diode in the kit's combined models at ss stops with a BSIM4 parameter check (Pclm is negative in that bin), while 0.42/4, 0.42/8, 0.42/12 and 0.42/16 um run at ss, tt and ff.

Fix: the fingers are now 0.42/16 um. In a scratch deck of 150 fingers at 16.6 nA (tt_mm) their current spread is 3.9 %, against 3.7 % for 0.42/20 um, so the carry margins barely change. A stack of three 0.42/8 um devices was also tried and spread by 4.6 %.
