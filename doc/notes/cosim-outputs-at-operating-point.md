# Logic outputs low at the operating point

The loop deck must start in tracking with preset codes, but every DAC code was 0 at the operating point.

Cause: d_cosim holds every output low through the operating point and calls the model for the first time after the first time step, whatever the Verilog sets at time 0.

Fix: the wrapper flips the output bits named by `+ilcm_invert`, and the deck drives those bits through an inverting dac_bridge, so the analog side sees the preset codes at time 0. The wrapper prints an `error:` line when its outputs at time 0 differ from `+ilcm_invert`, and the bench fails on it.
