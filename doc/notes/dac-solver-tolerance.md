# Fine DAC step below the solver tolerance

The DC runs of the dac bench gave fine steps that jumped about from code to code.

Cause: a fine LSB is about 2 parts in 10^4 of the total DAC current, below ngspice's default relative tolerance, and vectors made with `let` were lost after each operating point because every `op` opens a new plot.

Fix: the DC decks set reltol to 1e-7 with tight absolute tolerances, and each current is printed straight after its operating point.
