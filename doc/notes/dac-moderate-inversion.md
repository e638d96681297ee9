# Fine DAC mismatch in moderate inversion

With a 60 um² fine unit at 0.1 uA, the DNL at the fine MSB transition had a sigma of 0.12 LSB and a worst sample of 0.24 LSB over ten seeds, too close to the 0.25 LSB budget.

Cause: at that current density the unit runs in moderate inversion, where threshold mismatch turns into current mismatch with little attenuation.

Fix: the two-device stack doubles the gate area and raises the overdrive. Sigma fell to 0.065 LSB and the worst of ten seeds to 0.12 LSB.
