# Tuning transients started from a stopped ring

The first tuning transients read DAC currents about 20% away from the DC values at the same code.

Cause: a ring held still at the operating point draws little current, so vring rose until the DAC left saturation. When the ring started, vbp, which carries the whole DAC's gate, moved by 18 mV and took microseconds to return.

Fix: every deck that starts a ring sets vring with `.ic` near its running value, beside the two nodes that start the ring.
