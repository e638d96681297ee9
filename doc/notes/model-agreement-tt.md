# Model agreement after the phase step

In the CI run of 214bf8f the loop bench read agreement_pct 123.8% at tt and N = 12 and 669.7% at tt and N = 16, while slow and fast read 5.9 to 14.1%. After the 100 ps reference step the transistor loop's output followed the step within a few cycles (0.61 to 1.07 of the step at N = 12), while the model's ran on to 2.2 of the step at N = 12 and slipped a whole output cycle at N = 16.

## Cause

The bench builds the model's bands so that the loop's settled code is the model's zero detuning. It took the settled code from the integrator alone (the fine code) and placed it in the band that the search had found. At tt the logic settled one band lower than the search's band (coarse 7 and fine 78 for band 8 and fine 0 at N = 12, coarse 27 and fine 74 for band 28 and fine 16 at N = 16), because the fine code passed below 0 and the logic moved it to coarse - 1 and fine + 80. The model therefore started 80 fine codes, about 2.6 MHz at N = 12, below the reference, and the injection alone held it. At slow and fast the loop stayed in the search's band, so the error did not show.

The fine gain was wrong as well. At tt and N = 12 the search fitted 32.7 kHz a code from codes 40 and 42, which read 66 kHz apart because vring still drifts by about a fine step between runs. With that slope the search's last correction moved from fine 55 to fine 0, which ran at 593.9 MHz, 1% below the target. CAL and the loop then ran from that code, and the injection bench's beta of 0.697 at tt and N = 12 was read there too.

The normalisation of both responses was checked and is the same. Both are the output's move on the unstepped grid over the step (`measure.step_response`). The transistor response is referred to the mean lead over cycles 31 to 40, and the model starts from the loop's lead at edge 40 against that mean.

## Fix

The model's settled code counts the loop's own coarse code (80 fine codes a coarse code) as well as the integrator, and every band is placed from it. The search takes as fine gain the median of the slopes of every pair of codes that it ran in the band at least 8 codes apart, keeps the band's coarse step when there is no such pair, and takes up to six fine steps in a band. The median keeps one stale reading from bending the gain: at fast and N = 16 the first run of band 29 (fine 64) read 797.1 MHz just after band 48, about 5 MHz below what the later codes put it at, and a least-squares fit over the band's codes ended the search at fine 53, 1.06 MHz off the target. The tests of the zero-detuning search replay the codes of the tt and N = 12 run of 214bf8f and of that fast run. The tt and slow runs below were made with the least-squares fit (over codes spanning at least 16), A replay of their readings through the median search gives the same code at tt and N = 12 and at slow and N = 16, and one to three codes higher at tt and N = 16 and slow and N = 12, where the replay had to interpolate codes that were not run.

## Figures

The replay column re-runs the model step of the CI run's own folder (its correction curve, trace and leads) with the bench's model code, without a new transistor run.

| Case | Source | agreement_pct |
| --- | --- | --- |
| tt, N = 12, CI run of 214bf8f | schematic against model | 123.8% |
| tt, N = 12, replay with the settled coarse code | model against the CI run's schematic figures | 12.0% |
| tt, N = 12, replay, fine gain 140 kHz a code | model against the CI run's schematic figures | 12.7% |
| tt, N = 12, replay, fine gain 215 kHz a code | model against the CI run's schematic figures | 13.7% |
| tt, N = 16, CI run of 214bf8f | schematic against model | 669.7% |
| tt, N = 16, replay with the settled coarse code | model against the CI run's schematic figures | 5.8% |
| slow, N = 12, replay (loop in the search's band) | model against the CI run's schematic figures | 7.9% (CI 7.8%) |
| fast, N = 16, replay (loop in the search's band) | model against the CI run's schematic figures | 13.4% (CI 14.1%) |

The agreement hardly depends on the fine gain over the twelve cycles after the step, because the fine code moves by one or two codes in that time.

## Bench runs with the fix

Each run is `signoff sim signoff/ilcm.toml loop --corner CORNER --at ratio=N --out build/sim-loop-CORNERN` on this branch (schematic against the model, logic co-simulated). The runs also carry the step and tolerance changes in the note on the loop bench cost.

| Corner, N | Zero detuning | Settled offset | bb sign changes in cycles 31 to 40 | agreement_pct | CI run of 214bf8f |
| --- | --- | --- | --- | --- | --- |
| tt, 12 | 8/38 | -6.2 codes | 5 | 9.97% | 123.8% |
| tt, 16 | 28/17 | -24.9 codes | 1 | 9.55% | 669.7% |
| slow, 12 | 5/71 | +24.2 codes | 7 | 20.74% | 7.8% |
| slow, 16 | 27/46 | -25.5 codes | 0 | 30.36% | 5.9% |
| fast, 12 | 12/44 | +9.0 codes | 4 | 10.34% | 9.9% |
| fast, 16 | 29/47 | +7.0 codes | 5 | 4.88% | 14.1% |
| slow, 12, last | 5/72 | -20.4 codes | 3 | 5.07% | 7.8% |
| tt, 12, last | 8/38 | -6.2 codes | 5 | 9.94% | 123.8% |

Rows marked last come from the branch as it stands (median fine gain, injection timing decks at the loop's step). The others used the least-squares fine gain, and all but fast at N = 16 also used 10 ps timing decks. The row holds at tt and fast, and at slow and N = 12 in the last run, and misses at slow and N = 16 (not rerun with the last code, whose search gives the same code there). At slow and N = 16 bb stayed low from cycle 1 to 52, so the loop walked the fine code down by one code every three cycles and had not settled when the step came. The lead drifted from +17 to -15 ps over cycles 31 to 40, and the response after the step carries that drift, which the model, started in equilibrium, does not have. At slow and N = 12 the loop settled 24 codes above zero detuning, where the injection takes back about 78 ps every cycle. There the transistor loop took back 0.78 of the step at the first edge and the model 0.98.

The slow runs of the CI run settled elsewhere (22 codes below and 6 codes above zero detuning) with the same or a one code higher trim, and tt and N = 16 settled 25 codes below in both runs. A loop that settles 25 codes (about 75 ps of drift a reference cycle) from zero detuning, on one side or the other for one trim code, has a tracking sampler that hardly sees the detuning. A likely reason is that the sampler reads the ring at the injection's null while the injection pulls the crossing there, and the injection takes back 0.97 to 1.04 of the crossing's error at slow (beta of the correction curve), so little of the detuning is left to read. A shift of the sampler instant by a picosecond or two, from the trim or from the simulator's step, then moves the settled code by tens of codes or lets the integrator run on. At slow and N = 16 the same deck run by hand at 1/100 of a period (trtol 7 and trtol 1) walked down exactly as the bench's run did, so the settling of the CI run there (at most 1/60 with trtol 1) is the odd one out of four step settings. This was not measured on the sampler itself. It is a property of the circuit's tracking sampler and its timing, not of the bench or the model.

## Attempts on the slow corner

Three model changes were tried against the slow runs. Each figure is a replay of the model step on the run's own folder (same correction curve, trace and leads). Replays at slow use a 0.9 V threshold for the edges where the bench uses half the supply, so the replay of the unchanged model reads 20.39% where the bench printed 20.74% at slow and N = 12.

| Attempt | slow, 12 | slow, 16 | tt, 12 | tt, 16 | CI slow, 12 | CI slow, 16 | CI fast, 12 | CI fast, 16 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1. zero detuning at the settled code of the loop's own band (the bench now) | 20.39% | 30.47% | 9.97% | 9.55% | 7.9% | 5.9% | 9.9% | 13.4% |
| 2. zero detuning at the search's code with the fitted fine gain, model started and sampled at the lead where its injection takes back the drift | 25.50% | 29.05% | 10.13% | 8.08% | 7.5% | 4.6% | 11.2% | 13.3% |
| 3. as 2, with the correction curve carried on at its end slopes to ±400 ps | 18.13% | 29.05% | 10.13% | 8.08% | 7.5% | 4.6% | 11.2% | 13.3% |

Attempt 2 puts the slow N = 12 loop at a lead of +82 ps, and the step takes the crossing to about -180 ps, beyond the curve's measured span of about ±140 ps, where the model holds the curve's last value. Attempt 3 reaches 18.1% there only through a correction that nobody measured, so it was not taken. The curve's span is set by the injection bench's sweep. Attempt 1 stays in the bench. The row stays open at slow and N = 16 with 30.36% from the bench (29.05% in the replay of attempt 2, the best figure there); at N = 12 the last run read 5.07%, after an earlier run of 20.74% that settled on the other side of zero detuning. It needs a tracking sampler whose reading follows the detuning (a loop that settles near zero detuning at slow) and, for attempt 2 or 3, a correction curve measured beyond ±200 ps.
