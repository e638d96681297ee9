# CAL runs off the bottom of the 4-bit trim

CAL on the injection deck, started at the free-running zero-detuning code with the trim at 8, read bb low (ring fast) in every cycle at N = 16, at tt and at the slow corner. The trim stepped down to 0, sat there for 8 cycles and the logic set its calibration error at cycle 16 (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16`, and the same at `--corner slow`, schematic).

Cause: the tracking sampler's flip point lies beyond the bottom trim code of the present pulse generator at N = 16, as the first loop's injected probes found. Its trk_clk delay does not follow the ring period, and its 4-bit trim spans only 62 to 99 ps.

At N = 12 and tt, bb read fast for 16 cycles while the trim went down to 0, then read slow from cycle 17 with the trim still at 0, and the trim climbed back to 8 by cycle 24. CAL had not ended when the bench's 24 CAL cycles ran out, so the bench stopped (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12`). A sign that changes with the trim held at one end is the ring drifting, not the sampler's offset: with vring fed by a current, the code of zero drift under injection lies 21 to 23 codes from the free-running one, so the code that CAL holds is not at zero detuning.

At N = 12 and the fast corner, bb read slow in every cycle and the logic's 6-bit trim climbed past 15, the top of the pulse generator's 4-bit trim, at cycle 10 (`signoff sim signoff/ilcm.toml loop --corner fast --at ratio=12`). The flip point lies beyond the top trim code there, as the first loop found at N = 12. The bench now stops as soon as CAL leaves the 4-bit range.

Status: not fixed on this branch. The pulse generator with a vring-supplied delay and a 6-bit trim of 2.5 ps steps replaces it, and the regulated vring removes the shift of the zero-drift code. Until then the loop bench prints `calibration_error = 1` and runs the loop at the trim where CAL gave up, so that the loop rows show the cost of the remaining offset.

With the pulse generator's vring-supplied delay, the 6-bit trim and the regulated vring, CAL ends after four sign changes at every corner and ratio run so far, once the bench places the right crossing of stage 1 in the pulse (see the note on the wrong injection crossing). The runs are `signoff sim signoff/ilcm.toml loop --corner CORNER --at ratio=N` on the schematic.

| Corner, N | Zero-detuning code | CAL ended at cycle | Trim |
| --- | --- | --- | --- |
| tt, 16 | 22, 72 | 21 | 21 |
| slow, 16 | 22, 44 | 19 | 43 |
| fast, 16 | 24, 16 | 37 | 5 |
| tt, 12 | 4, 77 | 13 | 28 |

At fast and N = 16 the trim ends five codes from the bottom, and CAL needed 37 cycles, which the bench's old limit of 24 cycles would have cut short.
