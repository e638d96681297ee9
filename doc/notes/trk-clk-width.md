# Tracking clock pulse too short for the sampler

A tracking clock as short as the injection pulse (120 to 350 ps) would reset the sense-amplifier flop before it had resolved, and the flop is allowed up to 2 ns.

Cause: the flop resets while its clock is low, so the clock's high time bounds its decision time.

Fix: trk_clk rises at the replica edge and is held by a reset-dominant latch until ref_b falls, so the sampler has about 10 ns to decide.
