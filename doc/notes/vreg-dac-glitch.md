# DAC switching glitch on the replica node

A single fine bit switching on (fine4, 16 LSB, a 1 mV step of vctl) first pulled vctl down by 4.7 mV for a few nanoseconds, and vring followed the glitch before the step (tt, exploratory deck of the DAC, regulator and running ring).

Cause: the DAC's steered-off current went to ground through the dump switch, which holds the cell's source node near a PMOS threshold above ground. On switching, that node and its route, at about 0.8 V, were joined to the idac node at 1.2 V. The charge they share was small against the ring's supply node that the DAC used to drive, but not against the replica's filter capacitor.

Fix: the dump switches steer the unused current into vring, which sits within a few millivolts of idac. The DAC has a new port, dump, which the top level ties to vring. The dumped current also feeds the ring, so it is not lost.
