# Loop bench past its time limit at the slow corner

In the CI run, both loop runs at the slow corner had not finished after the bench's 60-minute limit, while the tt and fast runs took 15 to 17 minutes each.

Cause: the deck had no DC solution at the slow corner, and ngspice spent the time in its transient operating point with the logic co-simulated. The transient itself costs no more a cycle at slow than at tt.

Fix: the loop bench starts the output buffer's latch with clk_int low, which gives the counter a DC solution. See the note on the loop deck's operating point for the figures.
