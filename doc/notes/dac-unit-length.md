# Fine DAC unit beyond the PMOS length bin

A fine unit drawn as one PMOS of L = 30 um stopped ngspice with "could not find a valid modelname", and a stack of four L = 5 um devices gave three times the current of one device rather than four.

Cause: the kit's pfet_01v8 bins end at L = 20 um, and its bins below 8 um do not scale with length the way a stack assumes.

Fix: the fine unit is two W = 3 um, L = 20 um devices in series (120 um² of gate), and every current source of the DAC stays in the 8 to 20 um length bin, where the ratio holds within 1% over the corners.
