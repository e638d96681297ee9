# Injection strength below the plan's 0.85

In exploratory decks of the ring cell (an ideal current into vring, run outside the repository), the injection removes 56 to 84% of a small phase error per reference edge across the corners, against the 85 to 100% that the edge-deviation budget assumes. Switch widths from 2 to 20 um, cross-coupled pairs from 0 to 2.4 um and a 2 pF decoupling capacitor on vring did not change it.

Cause: vring is fed by a current. While stage 1 is shorted, the current that the ring does not use is stored on vring and spent within the next ring cycle, which pushes the phase back. With vring held by a voltage source the same switch gives 0.88.

Status: not fixed. A lower-impedance vring (for example a regulator or a large local reservoir fed from the DAC) is on the DAC and bias side, and it is why the edge-deviation and spur rows stay open.
