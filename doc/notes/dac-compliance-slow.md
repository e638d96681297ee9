# DAC near the end of its compliance at the slow corner's top code

At the slow corner the top code puts vctl at 1.407 V, 0.30 V below VDD, where the DAC's output current falls 1.7% over the last 50 mV (`signoff sim signoff/ilcm.toml tuning --corner slow`, schematic). The fine MSB step of the top band is 0.002% in the transient against 0.006% from the DC model.

Cause: the replica draws less current at the hot, slow corner than the ring would, so vctl ends higher than the 1.36 V that the plan gives the DAC.

Status: not fixed. The frequency at that code is 1133 MHz against the 1000 MHz budget, so the replica could be made about 5% wider to lower vctl, at the cost of f(63,127) at slow.
