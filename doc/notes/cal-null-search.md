# CAL off the injection null

CAL held the fine code at the zero-detuning code and trimmed the sampler to where the injected ring sat. The ring sits on the null only if that code gives exactly zero drift with injection on, and it never does exactly. The stored code is a whole code, one code is 4.5 to 7 ps of drift a cycle, and the search's code can be off by more. A ring that drifts d a cycle between pulses sits d/β from the null, so CAL trimmed the sampler d/β off it, and the loop then held the ring there with each pulse taking d back (V6 of the review of the corners). In the CI run of e6879b2 CAL ended at trims 41 and 1 at tt (N = 12 and 16), 60 and 19 at slow, and 29 at fast with N = 12, against injection-bench flips of 46, 5, 62 and 26 (none at fast, N = 12), and the edge deviation was 11.64, 10.03, 8.93, 10.46 and 21.44 ps.

## Fix

CAL now runs a second step, the null search, with the code still held (doc/sequence.md, CAL). One pulse in three is left out, and the sample after it carries one more cycle of uncorrected drift, so it sits at about twice the held offset. The trim is stepped on those samples alone by CAL's own rule until bb has changed sign four times, and CAL ends at twice the first trim less the second, which places the flip on the null for β = 1. A search that sits at an end of the trim for 8 cycles shows that the null lies at least as far beyond the first trim, so CAL then ends at twice the first trim less that end. The logic bench's calibration_off_zero_drift case speeds the model's ring up by 0.1% just before CAL, so that the stored code is about three codes off: the first trim is 24, and CAL ends at 33 against the model's null at 32. In calibration_search_at_trim_end the model's null lies at 10 with the same speed-up: the first trim is 1, the search runs into code 0, and CAL ends at 2.

## Results

`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/loop-CN` on the tree of this change (extracted ring). The drift is the mean over cycles 31 to 40 of a line through the output edges from 7 ns after each reference edge to 2 ns before the next, read from each run's loop.txt with the loop bench's measure.

| Corner, N | CAL trim before | CAL trim now | Injection flip | Edge deviation before (ps) | Now (ps) | Spur now (dBc) | Drift (ps a cycle) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 41 | 47 | 46 | 11.64 | 6.19 | -49.05 | +5.98 |
| tt, 16 | 1 | 1 | 5 | 10.03 | 10.03 | -44.60 | +4.83 |
| slow, 12 | 60 | 62 | 62 | 8.93 | 9.14 | -51.05 | +3.55 |
| slow, 16 | 19 | 24 | 26 | 10.46 | 6.19 | -47.77 | +4.36 |
| fast, 12 | 29 | 29 | none | 21.44 | 21.44 | -41.22 | +12.85 |
| fast, 16 | fails at 0 | fails at 0 | 3 | 10.34 | 10.34 | -47.62 | +1.63 |

Where both steps stay inside the trim, CAL now ends within two codes of the injection bench's flip, and the edge deviation falls from 11.64 to 6.19 ps at tt, N = 12 and from 10.46 to 6.19 ps at slow, N = 16. The null search needs room beyond the first trim as far as the null lies on the other side of it. At tt, N = 16 the first trim is 1 and the search runs into code 0. In these runs CAL then kept the first trim. The end rule above was added after them, and in the CI run of b936984 CAL ends at 2 there, with 10.01 ps of edge deviation and -44.45 dBc of spur. Every other figure of the table reads the same in that run, and its loop bench printed drift_ps of +5.98 and +5.03 at tt, +3.57 and +4.27 at slow and +13.05 and +1.69 at fast. At fast, N = 16 the first step itself runs off code 0 and fails, as before. Both follow from the untrimmed flip near the bottom of the trim at N = 16 (injection_trim_code), which the ring-timed pulse generator is meant to centre.

The drift between pulses is still 3.6 to 6.0 ps a cycle at tt and slow, where the trim lies within two codes of the flip. On the injection deck at tt, N = 12 the same line reads 2.1 to 2.5 ps a cycle more than the ring's whole-cycle drift, with injection on and off, because the pulse generator's chain bends the ring's phase within each cycle. The rest is not explained yet. The whole deck loads vring with the TDC, counter and output buffer, which the injection deck does not, so its bend can differ. loop_drift stays in signoff/pending.

## Over temperature

At N = 12 on the tt process (doc/crossings.md, commit ac0d6b8) CAL now ends at trim 42 at -40 °C, three codes from the injection bench's flip at 39, where it ended at 32 before, and the edge deviation falls from 25.45 to 6.91 ps. At 125 °C the first step ends at 59, 24 codes above the flip at 35, because the loop settles 12.9 codes from the search's zero-detuning code there. The search runs into code 63 and CAL ends at 55, with 29.13 ps of edge deviation. A held code that far from zero drift needs more room than the trim leaves.

## Tried and not adopted

A null search with the fine code tracking bb, stepping the trim on the sign of the sample after the left-out pulse, was run on the logic bench's calibration_off_zero_drift case. With the quarter-code tracking step the loop lagged the trim, every sample read fast, and the trim overshot from 24 to 43 without four sign changes in 60 cycles. Stepping only where the samples before and after the left-out pulse differ walked the right way, from 24 to 31 in 60 cycles, too slowly. With whole-code steps the dither locked to the three-cycle pattern and the trim stalled at 29. The held-code search converges in 15 to 20 cycles and was kept.

## With the pulse generator timed by the ring

From commit 0e05a11 the chain runs from its own copy of vring and the pulse ends after ring-stage copies (doc/notes/pulsegen-ring-timed.md). In the CI run of 0e05a11 CAL ends at 46 and 31 at tt, 55 and 29 at slow and 53 and 38 at fast (N = 12 and 16), against injection-bench flips of 46 and 30, 53 and 27, and none and 41. CAL is within two codes of the flip at tt and slow and inside the trim everywhere. The drift between pulses is within 2 ps at four of the six, and -4.18 ps at slow with N = 16 and +6.05 ps at fast with N = 12.
