# The loop's fallback: settling run on behavioural blocks, then the deck started in lock

## What it is

The specification lets two runs stand in for the closed loop on transistors where that run takes over 30 minutes a corner: a settling run with the behavioural oscillator and dividers, fitted to their benches at that corner, and ten reference cycles on transistors started in lock. In the CI run of fa278cc the loop bench took 34.4 to 53.0 CPU minutes a corner, so the fallback was built. `ILCM_LOOP_FALLBACK=1` selects it in the loop bench, and `make loop-fallback` runs it at every corner and ratio into build/fallback.

- **Settling run:** the co-simulated logic in tracking around the behavioural ring, TDC, counter and sampler of `benches/behavioural/blocks.sp`. It is fitted to the corner from the bench's own transistor runs: the zero-detuning code between fine codes and the fine gain from the search, a band as 80 fine codes, and beta from the correction curve on the injection deck. It starts eight fine codes off with the reference 100 ps late, as the whole run does, and runs 40 reference cycles. It prints settle_locked_cycles, settle_phase_error_max_ps and settle_offset_codes.
- **The whole deck started in lock:** the transistor deck starts at the settled fine code, with CAL's trim, and the first reference edge is placed so that the pulse finds the held crossing. It runs 16 reference cycles, judges cycles 7 to 16, and then takes the 100 ps step and runs 12 more, 29 edges against 53. Six cycles let the regulator take up the injection's load, and the logic ignores the first two bb samples.
- **Right count and sign:** locked_cycles counts N output cycles in each judged cycle. correction_sign is 1 when the ring's phase moves the way of the reference step.
- **Behavioural injection:** blocks.sp now holds the phase that it finds at the start of the window and removes beta of it over the window. The old law, an exponential pull, could not show a beta of 1 or more, which the drawn ring gives at slow and fast with N = 12 (1.053 and 1.169 in the injection bench of the CI run of fa278cc). `make behavioural` still locks in all eight of its cases at N = 12 and 16.

## Runs

Four runs on this machine, with `ILCM_LOOP_FALLBACK=1 signoff sim signoff/ilcm.toml loop --corner C --at ratio=N` on the extracted ring. The first two had the decks of commit b381dba, with the regulator started from the free-running search. The last two had the decks of commit cc4bbe3, with the regulator started where CAL left it. The other four corners and ratios were not run.

| Corner, N, commit | CPU minutes (whole deck) | locked | edge deviation | spur | model agreement |
| --- | --- | --- | --- | --- | --- |
| tt, 16, b381dba | 10.85 (3.66) | 10 | 10.09 ps | -44.41 dBc | 3.37% |
| fast, 12, b381dba | 8.13 (3.54) | 10 | 28.93 ps | -41.08 dBc | 22.74% |
| tt, 16, cc4bbe3 | 16.70 (5.29) | 10 | 10.08 ps | -44.37 dBc | 3.42% |
| fast, 12, cc4bbe3 | 13.82 (5.83) | 10 | 36.88 ps | -39.16 dBc | 20.66% |
| tt, 16, whole run (CI of e144706) | 20.30 (9.95) | 10 | 10.03 ps | -44.60 dBc | 1.56% |
| fast, 12, whole run (CI of e144706) | 16.49 (9.89) | 10 | 21.44 ps | -41.22 dBc | 18.95% |

The runs of cc4bbe3 shared the machine with a whole CI run, so their CPU minutes are higher than those of b381dba.

At tt and N = 16 the fallback gives the whole run's figures. At fast and N = 12 it does not, and model_agreement misses its 20% in both runs.

The trace of the first run shows why. The settling run is fitted to the free-running ring and has an ideal sampler. So it settles 0.38 codes above the free-running zero, at fine 35. The transistor loop, with the sampler at CAL's trim 29, walks its integrator from 35.0 down to 34.25 over the judged cycles, and on to 33.5 after the step. So the ring is not yet at its own equilibrium in the window, and the step response is read against a moving baseline. The first edge after the step moves 0.828 of the step, against the model's 1.055.

In the whole run the integrator instead settles into an eight-cycle cycle between 34.25 and 35.25.

Starting the regulator where CAL left it changed its nets by at most 1.1 mV, and it did not help. The second run at fast and N = 12 went the other way, 0.42 codes above the zero. At fast and N = 12 the ring held by the pulse moves from one reference cycle to the next near zero drift (doc/notes/injection-wander-fast.md). So any change in the start gives another sequence of bb, and another edge deviation (21 to 37 ps over these runs).

## Decision

The fallback is not used in CI. In the CI run of e144706 on this machine the whole loop bench took 14.6 to 23.2 CPU minutes a corner (README, Simulation cost), under the specification's 30 minutes, and the specification asks for the fallback only where the whole run takes longer. Where it does take longer, the fallback's start would need the transistor loop's own equilibrium code, which includes the sampler's residual offset after CAL, and no cheap transistor run gives that. This is recorded under loop_fallback in signoff/pending.
