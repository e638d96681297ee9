# Loop bench lost every figure when the output was not locked

When one run of the loop bench did not lock, the spur measurement refused the waveform (its carrier was not the largest line), the bench exited with an error, and signoff recorded no figure at all from that run, not even locked_cycles and power.

Cause: the bench computed every figure in one path, so a measurement that is undefined for an unlocked output stopped the others.

Fix: the edge deviation and the spur are left out with a printed reason when the output has no edge grid or no carrier, and their rows fail as not measured. locked_cycles and power_mw are always printed. A failed simulation still exits non-zero.
