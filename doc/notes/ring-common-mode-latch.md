# Ring stuck in a common-mode state after ring_en

The eight-inverter loop has a static state in which the p and n node of each stage are equal. With 1 um hold devices, n2 was held only to 0.89 V against the 10 um ring PMOS, and the ring came out of disable stuck, with vring at 1.98 V.

Cause: the hold devices were too weak to park the ring in a differential state.

Fix: 3 um NMOS holds on p1 and n2, with identical devices (always off) on the other six nodes so that every node carries the same load. The ring starts differential within 6.3 ns at every current.
