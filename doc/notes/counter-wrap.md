# Counter missed its wrap at 1 GHz, slow corner

The 5-bit counter went from 31 to 16 instead of 0 at 1 GHz at the slow corner.

Cause: the ripple carry chain and its XOR settled after the next clock edge, and the TSPC output stack was weak (420 ps from clock to output under load).

Fix: carry lookahead and a stronger TSPC output stage. The counter now works up to 1.3 GHz at the slow corner. The capture flops are static, because a TSPC node would float for 10 ns at 125 °C.
