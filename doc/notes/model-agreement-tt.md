# Model agreement missed at tt after the phase step

In the CI run of 214bf8f the loop bench read agreement_pct 123.8% at tt and N = 12 and 669.7% at tt and N = 16, while slow and fast read 5.9 to 14.1%. After the 100 ps reference step the transistor loop's output followed the step within a few cycles (0.61 to 1.07 of the step at N = 12), while the model's ran on to 2.2 of the step at N = 12 and slipped a whole output cycle at N = 16.

## Cause

The bench builds the model's bands so that the loop's settled code is the model's zero detuning. It took the settled code from the integrator alone (the fine code) and placed it in the band that the search had found. At tt the logic settled one band lower than the search's band (coarse 7 and fine 78 for band 8 and fine 0 at N = 12, coarse 27 and fine 74 for band 28 and fine 16 at N = 16), because the fine code passed below 0 and the logic moved it to coarse - 1 and fine + 80. The model therefore started 80 fine codes, about 2.6 MHz at N = 12, below the reference, and the injection alone held it. At slow and fast the loop stayed in the search's band, so the error did not show.

The fine gain was wrong as well. At tt and N = 12 the search fitted 32.7 kHz a code from codes 40 and 42, which read 66 kHz apart because vring still drifts by about a fine step between runs. With that slope the search's last correction moved from fine 55 to fine 0, which ran at 593.9 MHz, 1% below the target. CAL and the loop then ran from that code, and the injection bench's beta of 0.697 at tt and N = 12 was read there too.

The normalisation of both responses was checked and is the same. Both are the output's move on the unstepped grid over the step (`measure.step_response`). The transistor response is referred to the mean lead over cycles 31 to 40, and the model starts from the loop's lead at edge 40 against that mean.

## Fix

The model's settled code counts the loop's own coarse code (80 fine codes a coarse code) as well as the integrator, and every band is placed from it. The search fits the fine gain over every code that it ran in the band, once they span 16 codes, and keeps the band's coarse step otherwise. The test of the zero-detuning search replays the codes of the tt and N = 12 run.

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
