# Model bench stops at the slow and fast corners

In the CI run of commit 214bf8f the model bench gave rj_ps 6.97 ps and lock_time_us 14.46 us at tt, but stopped with an error at the other two corners, so lock_time and random_jitter were not measured there.

## Slow corner: injection sweep on one side of the null

At N = 12 the sweep placed every crossing between 394 and 490 ps after the pulse start, and the curve fit stopped with "1 points within the span before the null, at least 2 needed".

Cause: the probe that sets the sweep's reference period was not locked. Its crossing moved 37 to 50 ps later at every pulse while each pulse corrected by about −140 ps, the most that a pulse gives, so the ring ran about 183 ps a reference cycle slow (0.9%). The free runs had stopped 0.38% below the target, and the injected load lowers vring by about 2 mV more. The bench took the mean correction of the last two pulses as the held drift, which is right only for a locked ring, and read +39.8 ps, so the sweep ran off the null too. At the slow corner the regulator also takes some 200 ns to follow the injected load, so the drift of a locked probe still grows after eight edges (from 70 to 128 ps a cycle in one run, settling at 143 ps).

Fix: the drift is now read from the ring's own advance over each reference cycle, which is the change of the crossing's position plus the time between the pulse starts less the pulse's correction, with slips past the pulse centre folded back by a half period. This holds whether the ring is locked, slips, or sees a moved reference. Applied to the CI run's slow probe, it gives a period of 20.182 ns, and the CI run's own sweep, taken at 19.960 ns, gives 20.178 ns. The probe runs again from its own end state, at most three times, until its last two cycles agree within 4 ps, and when the sweep still misses one side of the null it is run again at the period that it measured itself, at most three sweeps.

## Fast corner: band map not monotonic

The band map stopped with "vring does not rise with the code".

Cause: the band map solves each code's operating point with the ring's nodes held at their voltages for the held vring of the ratio (1.0997 V at fast, N = 12). For codes whose vring lies below that, a node held high feeds vring backwards through the ring, and the regulator's pass device can only source, so vring stops near the held level. At fast, codes 0 to 3 all gave 1.0754 to 1.0779 V, while the tuning bench's transient at code (0, 0) gives 1.0400 V. This was not a fault of the operating-point solution, and the DAC revision only moved the held level above the lowest codes.

Fix: vctl, the replica's voltage, is set by the DAC and the replica alone and is not affected by the held ring. A code whose vctl lies below the held vring now takes its vctl plus the regulator's offset at the lowest sampled code whose vctl reaches the held vring, and the codes above keep their own solved vring. The offset was 11.4 mV at tt, 9.6 mV at fast and 20.8 mV at slow (bench runs below). At the ends of the range the map then gives the following, against the tuning bench's transients of the CI run of 214bf8f.

| Corner | Code (0, 0), map and transient | Code (63, 127), map and transient |
| --- | --- | --- |
| tt | 1.0587 and 1.0552 V | 1.3406 and 1.3402 V |
| slow | 1.0705 and 1.0658 V | 1.3978 and 1.4014 V |
| fast | 1.0434 and 1.0400 V | 1.2880 and 1.2872 V |

## Beta above 1 at slow

With the sweep fixed, the slow corner measured β = 1.037 at N = 12, a pulse that slightly overcorrects. The noise estimate had accepted β only up to 1. An error then falls to (1 − β) e a cycle, which settles for β below 2, so the estimate now takes β in (0, 2) and checks that the tracking loop's poles lie inside the unit circle.

## Figures

Every figure below is from `signoff sim signoff/ilcm.toml model --corner CORNER --out build/sim-model-CORNER` with the bench of commit 1de341e, the edge-by-edge model fed by schematic runs at that corner. rj is an estimate from simulated sensitivities and device noise, not a measured jitter. CPU time is the bench's own, with ngspice, on the shared machine.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| rj at N = 12 (ring, supply) | 6.72 ps (2.17, 6.36) | 4.57 ps (2.21, 3.99) | 9.08 ps (2.28, 8.78) |
| rj at N = 16 (ring, supply) | 6.97 ps (1.69, 6.76) | 5.34 ps (1.74, 5.04) | 8.58 ps (1.77, 8.40) |
| rj_ps | 6.97 ps | 5.34 ps | 9.08 ps |
| β at N = 12 and 16 | 0.921 and 0.921 | 1.037 and 0.979 | 0.949 and 0.947 |
| drift with injection on, N = 12 and 16 | +35.2 and +17.9 ps a cycle | +143.3 and +47.5 ps a cycle | −3.5 and +14.2 ps a cycle |
| bias settling | 5.11 us | 5.84 us | 4.39 us |
| lock_time_us, worst of N = 12 to 16 | 14.46 us (N = 15) | 14.60 us (N = 12 and 15) | 12.94 us (N = 14 and 15) |
| CPU time of the bench | 10.3 min | 12.3 min | 12.3 min |

At slow the first probe of N = 12 read +121.8 and +127.8 ps in its last two cycles, and the second read +143.3 and +143.1 ps, so the sweep went straight to the null. Both rows are met at every corner. The supply's share (bias, DAC and regulator) is 4.0 to 8.8 ps, above the plan's 3 ps budget for it, and it is largest at fast, where the fine code's gain is largest.

The sensitivity transient now takes 24 kicks in place of 32, which saves about a quarter of its time, and the second probe at slow costs less than the second sweep that it replaces. The bench takes 10.3 to 12.3 CPU minutes, against 14.6 at tt in the CI run of 214bf8f, so the aim of about 10 minutes is not reached. At tt and N = 16 the two sensitivity transients take about 76 s each, the sweep 86 s and the probe 47 s.

## Planted bias fault

The patch tests/faults/circuit_bias_core_area.patch drew only the beta multiplier's core pair at 1.6/0.8 in place of 16/8. The output device that mirrors the pair stayed at 16/8, so the mirror ratio broke. In a copy of the worktree with that patch at tt (same command), the map put code (0, 0) at 1.2163 V, the ring ran 856 MHz free at coarse 0 and fine 0, and the search ended 42.7% above 600 MHz. The bench went on with a probe whose drift aliases at that miss, so the run was stopped. That patch tested the tuning range rather than the noise. It now draws the output device at 1.6/0.8 as well, which keeps the mirror ratio. An operating point of the bias cell alone at tt gives 8% more core current (94.0 mV across the 8 kohm resistor against 87.0 mV). The bench now also stops when the closest code misses the target by more than 1.5%.

With the new patch, applied to a copy of the worktree (`signoff sim signoff/ilcm.toml model --corner tt --out build/sim-model-tt` in that copy), the bench completes and the fault is caught.

| Figure at tt | Without the patch | With the patch |
| --- | --- | --- |
| rj at N = 12 (supply share) | 6.72 ps (6.36) | 20.71 ps (20.59) |
| rj at N = 16 (supply share) | 6.97 ps (6.76) | 22.55 ps (22.48) |
| tracking loop gain, N = 16 | 0.0906 a cycle | 0.0308 a cycle |
| rj_ps | 6.97 ps, random_jitter met | 22.55 ps, random_jitter missed |
| lock_time_us | 14.46 us, lock_time met | 26.86 us, lock_time missed |

The larger sampler error lowers the bang-bang gain of the tracking loop, which then takes out less of the supply noise, so rj rises more than the flicker alone would suggest.

Status: fixed. lock_time and random_jitter are measured at every corner.

The probe's drift reading and the model bench's own sweep were later replaced by the injection bench's sweep and fit (note "Model bench's injection curve from the injection bench").
