# Sampler kick-back moved the ring period

With the TDC attached, the ring period at the fast corner and codes 0, 0 varied by 108 ps peak to peak.

Cause: the sampler's tail swing coupled back into the phase buffers, and its input capacitance switched between about 3 fF in reset and 15 fF while deciding, which changed the load on vring from cycle to cycle.

Fix: each input carries a PMOS of the same size whose source and drain sit on the inverted clock, so the input charge is the same in both clock phases. The variation fell to 16 ps with no shift of the mean.
