# Tracking clock late at the fast, cold corner

With the first phase buffer (PMOS 1 um), the replica of buffer B in the pulse generator barely switched at a ring supply of 0.7 to 0.8 V at the fast corner and -40 °C (its output reached 0.08 V), so trk_clk came about 5 ns late.

Cause: the replica sat behind a copy of a ring node and was driven by a weak stage from a low supply.

Fix: the copy stage was dropped, the replica phase buffer is driven directly by the copy of the pulse gate, and its vring-supplied PMOS edge starts the tracking clock. The phase buffer itself was later widened to 2.5 um.
