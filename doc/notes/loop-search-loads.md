# Zero-detuning search on a deck without the top's wire loads

The loop bench's first search for the zero-detuning code ran the bias, DAC and ring without the wire loads of the top level. In the whole deck the same code ran 2.3% slower, and the ring then locked with injection alternating between the two crossings of stage 1, at 15.5 times the reference.

Cause: the phase buffers run from vring, so the 6 fF of wire on each of their outputs takes current from the ring. vring fell by 8 mV and the frequency by 19 MHz.

Fix: the search deck takes its wire loads from circuits/ilcm_analog.sp, and the tuning bench runs with the real TDC, output buffer and wire loads. The search and the whole deck now agree to 1 kHz at the same code.
