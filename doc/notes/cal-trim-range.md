# CAL runs off the bottom of the 4-bit trim

CAL on the injection deck, started at the free-running zero-detuning code with the trim at 8, read bb low (ring fast) in every cycle at N = 16, at tt and at the slow corner. The trim stepped down to 0, sat there for 8 cycles and the logic set its calibration error at cycle 16 (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16`, and the same at `--corner slow`, schematic).

Cause: the tracking sampler's flip point lies beyond the bottom trim code of the present pulse generator at N = 16, as the first loop's injected probes found. Its trk_clk delay does not follow the ring period, and its 4-bit trim spans only 62 to 99 ps.

Status: not fixed on this branch. The pulse generator with a vring-supplied delay and a 6-bit trim of 2.5 ps steps replaces it. Until then the loop bench prints `calibration_error = 1` and runs the loop at the trim where CAL gave up, so that the loop rows show the cost of the remaining offset.
