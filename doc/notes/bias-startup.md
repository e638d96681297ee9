# Beta multiplier start-up held the core off

The first start-up circuit of the bias pulled the mirror gate to ground and held the core off while it did so, so the bias never reached its operating point on a slow supply ramp.

Cause: the start-up current went into the gate node that it was meant to release.

Fix: the start-up injects into the resistor node instead, and turns off once the core conducts. The bias now starts from 1 us and 10 ns supply ramps at every corner.
