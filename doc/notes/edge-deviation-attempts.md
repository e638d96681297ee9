# Edge deviation and spur on the first transistor loop

The rows edge_deviation (20 ps) and reference_spur (-35 dBc) are not met on the first transistor loop. Each attempt below is a `signoff sim signoff/ilcm.toml loop --corner tt` run on the schematic, started from the free-running zero-detuning code plus eight and a reference 100 ps late, unless it says otherwise.

| Attempt | Change | N = 12 | N = 16 |
| --- | --- | --- | --- |
| 1 | tracking clock 565 ps after the injection pulse | not run | locked 10, 106 ps, -25.2 dBc |
| 2 | tracking clock 418 ps after the pulse | locked 10, 77 ps, -36.4 dBc | locked 10, 126 ps, -30.1 dBc |
| 3 | tracking clock 490 ps after the pulse | locked 9, 244 ps, -33.7 dBc | locked 7, 495 ps, -27.3 dBc |
| 4 | 418 ps, DAC full scale raised by 1.4 | locked 10, 54 ps, -41.6 dBc | locked 10, 134 ps, -31.5 dBc |
| 5 | as 4, started from the zero-detuning code under injection, with a trim search | spur not measurable, loop unlocked | locked 9, 464 ps, -26.5 dBc |

Attempt 4 is the design as it stands.

Two causes were found. First, under injection the ring runs about 0.4% slower than free-running at the same code. Injected probes at fixed codes put the code of zero drift 21 codes above the free-running one at N = 12 and 23 codes above at N = 16. Second, the tracking sampler's flip point does not sit at the injection null. At zero drift, bb read "slow" in every cycle at N = 12 even with the trim at its top code, and "fast" in every cycle at N = 16 with the trim at its bottom code. The needed sampling instant therefore moves with the ring period by more than the 62 to 99 ps trim range, and a replica of buffer B alone does not track it. With the sampler off the null, the bang-bang loop settles at the detuning whose static phase error makes up the offset, and the weak injection (56 to 84% of an error removed per edge) turns that detuning into a large sawtooth.

The next steps are a tracking delay that scales with the ring period (more of the path supplied from vring), a wider trim, and a lower-impedance vring for a stronger injection. The row stays open until then.
