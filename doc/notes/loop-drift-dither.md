# Drift between pulses in the loop bench: the code dither and CAL's residual

loop_drift misses at fast with N = 12 (+6.05 ps) and at slow with N = 16 (-4.18 ps) in the CI run of 61b496a (extracted ring). This note reads the loop bench's cycle tables of that run, cycles 28 to 42, and the injection bench's trim codes of the same run. No simulation was run for it.

| Corner, N | Zero detuning (free runs) | Codes held in cycles 31 to 40 | Drift a cycle at each code (ps) | CAL trim | Injection bench's flip | drift_ps |
| --- | --- | --- | --- | --- | --- | --- |
| fast, 12 | fine 32 | 31 and 32, alternating every cycle | -1.0 at 31, +12.9 to +13.7 at 32 | 53 | none (probe did not settle) | +6.05 |
| fast, 16 | fine 95 | 94 and 95 | -2.2 to +3.9 | 38 | 41 | +0.11 |
| slow, 12 | fine 47 | 46 and 47 | -2.8 to +2.8 | 55 | 53 | -0.67 |
| slow, 16 | fine 34 | 30, with 29 in two cycles | -3.5 to -5.8 | 29 | 27 | -4.18 |
| tt, 12 | fine 43 | 42 and 43 | -2.8 to +2.4 | 46 | 46 | +0.30 |
| tt, 16 | fine 68 | 66 and 67 | -4.6 to +2.2 | 31 | 30 | -0.71 |

## Two causes

1. **The dither between two codes (fast, N = 12).** The sampler reads the sign of one cycle's drift, because each pulse takes back what the ring drifted since the last one. A bang-bang integrator on that sign holds the code where bb reads high and low equally often. When the zero-drift point lies between codes c and c + 1, the code sits on each for about half the cycles, so the mean drift is about (d(c) + d(c + 1)) / 2, whatever the fraction of a step at which zero drift lies. At fast with N = 12 the injected ring drifts -1.0 ps a cycle at code 31 and about +13 ps at code 32. Its zero drift lies near code 31, but the loop spends half its cycles on 32, so the mean is +6 ps. The step between the two codes, 14 ps a cycle, is three times what the free ring's fine gain gives (139 kHz a code, 4.6 ps a cycle), because at this corner the held ring also alternates from one pulse to the next (injection_spread, doc/notes/injection-wander-fast.md), in step with the code.
2. **CAL's residual offset (slow, N = 16).** The loop holds code 30, four codes below the zero-detuning code, and bb changes sign there while the ring runs 3.5 to 5.8 ps a cycle slow. The sampler's flip therefore lies off the null. CAL ended at trim 29 against the injection bench's flip at 27. Its first step toggled between trims 24 and 25, and the null search between 20 and 21. CAL takes the null as twice the first trim less the second (doc/notes/cal-null-search.md), so 2 × 24.5 - 20.5 = 28.5, which the logic's rounding makes 29. Keeping the sums of the trims unrounded until the end gives 29 as well, and a null found with beta at 0.885 in place of 1 (24.5 + 4 / 0.885) gives 29.0. The two codes are therefore not the rounding or the beta taken as 1. If the injection bench's flip at 27 is the null, the held ring's sample lies 2.5 codes from it and the sample after the left-out pulse 6.5 codes, 2.6 times as far where CAL takes twice. Why the left-out pulse adds more than one held offset at this corner is not found.

At the other four corners and ratios the code pair straddles zero drift with drifts of similar size either side, and CAL lies within 3 codes of the injection bench's flip, so the mean is within 1 ps.

## The codes held and toggled, fast, N = 12

A diagnostic script (in the session's run folder, not in the repository) ran the injection bench's deck and measure at fast with N = 12 (extracted ring, coarse 21, the reference at 20 ns, the header and netlist of the loop bench's run folder of the CI run of 61b496a). It held fine codes 30, 31 and 32, and then toggled the fine code 10 ns after each reference edge, as the logic does, between 30 and 31 and between 31 and 32. The figure is the mean correction per pulse over pulses 10 to 24, which is the mean drift a cycle of the held ring.

| Fine code | Mean drift a cycle (ps) | Corrections of the last pulses (ps) |
| --- | --- | --- |
| 30 held | -5.38 | |
| 31 held | -0.49 | |
| 32 held | +4.45 | |
| 30 and 31 toggled | -2.19, against -2.94 for the two held codes' mean | +5.6 and -11.1 in turn |
| 31 and 32 toggled | +3.16, against +1.98 for the two held codes' mean | +22.3 or +28.8, and -16.9, in turn |

- One code is 4.9 ps a cycle with the code held, so the midpoint of a code pair can lie up to 2.45 ps from zero drift. A loop that toggles evenly between two codes therefore meets 2 ps only where zero drift happens to lie within 0.4 codes of the pair's midpoint. At fast with N = 12 zero drift lies near code 31.1, and the pair 31 and 32 has its midpoint at +1.98 ps.
- Toggling moves the ring more than the held codes' steps do. One bit (30 and 31) gives corrections of +5.6 and -11.1 ps in turn, and the carry from 31 to 32, where six bits switch, +22 to +29 and -17 ps. The toggled pairs' means lie +0.75 and +1.18 ps above the held codes' means. So the DAC and regulator's response to a code change, largest at a carry, adds both to the swing that edge_deviation reads and to the mean drift.
- The loop bench read +6.05 ps with the same pair, 2.9 ps more than this deck. The deck leaves out the logic's trim and CAL, and the whole deck's counter and loads, so the two do not compare exactly.

## What follows

- The trim tracking in LOCKED (doc/notes/trim-tracking-locked.md) moves the trim toward the null after a net eight votes, one vote in 256 cycles. It takes at least 2048 cycles to move the trim one step, so the loop bench's 40 cycles of LOCKED show CAL's residual. In the model run of `make trim-track` the trim stays within 1.53 codes of the null. The loop bench does not run that long.
- Cause 1 cannot be removed by CAL or the trim. The bang-bang integrator sees only the sign of one cycle's drift, so it cannot place the mean code between two codes. A mean drift within 2 ps at every corner needs either a fine step of at most about 4 ps a cycle at 20 ns (0.02% of frequency; at fast with N = 12 the band's fine gain is 0.0232%, 139 kHz a code, and the held ring moves 4.9 ps a cycle a code), a DAC whose code changes do not move the ring more than its steps, or a sampler that reads the drift summed over several cycles. Leaving out several pulses in a row would let it read that sum, but the ring would then run free for those cycles, which costs edge deviation and adds a spur. None of these is built. A finer fine step is part of the DAC work of the issue for the bias and range.
- At fast with N = 12 the 14 ps step between the two codes comes mostly from the held ring's alternation. A switch that settles the held ring at fast would shrink it. The 9 µm switch did so on the injection bench, but in the loop the code pair moved one code higher and the drift rose to +11.33 ps (doc/notes/injection-switch-fast.md).

In the CI run of 787661e, with the bias cell's gate line filter, CAL ended at trim 25 at slow with N = 16 against the injection bench's flip at 27, 2 codes the other way, and the drift there was +2.48 ps. At fast with N = 12 it was +5.95 ps with the same code pair.
