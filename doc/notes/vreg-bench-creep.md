# Regulator bench read a drifting vring

The first vreg bench measured a negative low-frequency impedance (-1.4 ohm) and a fine-step settling time of 25 ns at tt, where the waveform showed about 9 ns.

Cause: the ring starts from a stopped state, and the regulator's integrator takes out that load step over a few hundred nanoseconds. vring was still creeping by about 0.1 mV over the windows that the bench took as "before" and "final", which is a tenth of the fine step and a fifth of the load step's deviation.

Fix: the bench runs the same deck without a step and subtracts its cycle means from each stepped run before it measures.
