# DAC current settles in 12 to 15 us after bias_en

With the whole DAC and the regulator as its load, the DAC current at the N = 16 code comes within one fine step of its final value 13.4 us after bias_en rises at tt, 14.6 us at slow and 12.2 us at fast (model bench, schematic). The architecture budgets 6 us for BIAS. With BIAS set to the measured time, the model takes 22.6, 23.5 and 21.2 us from reset release to LOCKED, against the specification's 20 us. The rest of the sequence, from the end of BIAS to LOCKED, takes 7.4 to 9.2 us of it.

Cause: vbp settles in two steps. It is close by 4 us, then drops again between 6 and 8 us and creeps for several more microseconds, and the fine step is only 33 nA of 145 uA.

Status: not fixed. A fast-charge path on vbp, or a bias whose second step is found and removed, is needed on the bias side.
