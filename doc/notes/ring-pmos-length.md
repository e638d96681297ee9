# Ring PMOS at twice the minimum length missed the top of the range

With every ring device at L = 0.3 um, the slow corner peaked near 980 MHz, and only with vring at 1.71 V, against the 1000 MHz that the drawn ring needs.

Cause: at L = 0.3 um the PMOS of a ring inverter is too slow at 125 °C and the slow process, and vring must stay 0.35 V below the supply for the DAC.

Fix: the ring PMOS is at L = 0.15 um and 10 um wide. The ring NMOS and the cross-coupled pair keep L = 0.3 um for flicker.
