# Model bench's injection curve from the injection bench

The model bench measures its phase-correction curve and β on the injection bench's own deck and with its own fit. After the model bench's search for the free-running code at N = 12 and 16, a timing run places the first reference edge, and `injection.correction_curve` runs the injection bench's sweep at a reference period of N free-running ring periods. Its curve is fitted by `injection.null_line`, the line about the null that the injection bench fits (40 ps either side, at least three points on each side). The noise estimate takes that β, and the lock-time runs take the curve with the line inside 40 ps and the measured points beyond, as before. The model bench also prints the null of each curve (null_n12_ps, null_n16_ps), which can be compared with the injection bench's null_ps.

## Cause

Both benches already ran the same cells on the same supply, because `injection.injected` builds both decks, with the reference buffer, pulse generator on vchain, bias, DAC, regulator and ring, at mid trim and from the state of the last run. In the CI run of 0e05a11 their β differed by up to 20.3% (fast, N = 16) because of how the curve was swept and fitted.

| Step | Injection bench | Model bench before this change |
| --- | --- | --- |
| Code | bands searched from bands 16 and 48 at fine code 64, then the fine code on the band's fitted gain | from the band map's operating point, secant steps to within 0.1% |
| Reference period of the sweep | N periods of the free ring, read after an injected probe of eight edges | the injected ring's zero-drift period, read from its advance over the cycles of its own probe |
| Sweep | 3 settling edges, 15 moves (±150, ±70, ±40 and ±20 ps out and back, three at rest), then 3 cycles with injection off | 3 settling edges, 11 moves (±150, ±60 and ±20 ps, one at rest), no cycles with injection off |
| Bias of the reading in the free ring | taken off every point | not taken off |
| Fit | line within 40 ps of the null, at least 3 points a side | the same line, at least 2 points a side |
| Step of the timing run | for the ratio's own frequency | for 800 MHz at both ratios |

With the model's sweep, five or six points lay within 40 ps of the null, against eight to eleven in the injection bench. At fast and N = 16 the model's points fell by 25.8 ps over the 16.5 ps across the null, where the held ring alternates and the injection bench's curve steps by 15.4 ps over 4.7 ps, and its line through six points read 1.139 against 0.947.

## Change

The model bench no longer has a sweep or probe of its own. The injection bench's `correction_curve` takes a run name, so that both ratios can run side by side, and `timing` takes the target frequency for its step. The injection bench itself runs as before. A sweep whose points miss a side of the null is run again at the period at which the injected ring holds still, read between the pulses of its last two injected cycles, and the bench fails after three sweeps. The injection bench's probe is not run in the model bench, because the curve needs only a period near the null and the probe's other readings (held correction, spread, trim period) belong to the injection bench's rows. The longer sweep is paid for by the probe that is left out. `ilcm.curve.zero_drift_period`, which only the model's probe used, is removed.

`make beta-agreement` (`benches/beta_agreement.py`) reads both benches' output from a signoff run and prints β of each at every corner and ratio that the model bench ran. It fails where the two differ by more than 5% or either is not measured. By default it reads the CI run's folder, build/signoff/ilcm, and AGREEMENT_RUNS can name other run folders.

## Results

The model bench figures below are from `signoff sim signoff/ilcm.toml model --corner C --out build/runs/model-after-C` (extracted ring, other blocks schematic) with this change. The tt column before is the same command with `--out build/runs/model-before-tt` on the tree before the change, and reproduces the CI run of 0e05a11 exactly. The slow and fast columns before are from that CI run. The injection bench figures are from the CI run of 0e05a11 (extracted ring). Its deck is unchanged, and its own sweep at tt and N = 12, run again from that run's code, start state, first edge and period, gave β = 0.8860 and the null at 246.19 ps, its figures exactly.

| Corner, N | Injection bench β | Model bench β before | Difference before | Model bench β after | Difference after | Null, injection and model after (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 0.8860 | 0.8465 | −4.46% | 0.9363 | +5.68% | 246.2 and 246.9 |
| tt, 16 | 0.9565 | 0.9500 | −0.68% | 0.9489 | −0.79% | 178.0 and 177.9 |
| slow, 12 | 1.1352 | 1.1105 | −2.18% | 1.1108 | −2.15% | 248.0 and 249.2 |
| slow, 16 | 0.8850 | 0.8613 | −2.68% | 0.8900 | +0.56% | 146.8 and 147.0 |
| fast, 12 | not measured | 1.0884 | | 1.0873 | | none and 256.3 |
| fast, 16 | 0.9471 | 1.1389 | +20.25% | 1.0450 | +10.34% | 180.6 and 181.5 |

| Model bench figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| rj_n12_ps | 7.2672 | 6.7442 | 4.5619 | 4.5611 | 7.6971 | 7.7025 |
| rj_n16_ps | 6.6406 | 6.6462 | 5.5993 | 5.4658 | 6.9309 | 7.3655 |
| rj_ps | 7.2672 | 6.7442 | 5.5993 | 5.4658 | 7.6971 | 7.7025 |
| lock_time_us | 15.079 | 15.059 | 16.499 | 16.499 | 14.639 | 14.639 |
| cpu_minutes | 13.894 | 13.409 | 14.773 (CI) | 12.280 | 17.472 (CI) | 12.971 |

The two tt runs ran one after the other on the same machine, each alone with its two ngspice processes, so their CPU minutes compare. The CI figures came from a machine loaded by thirteen slots and do not. The injection decks (free runs, timing, probe and sweep) wrote 46322 time points before and 45155 after at tt, and 46447 (CI) and 45295 at fast, and the sweep saves 3 vectors in place of 11.

The rows lock_time and random_jitter are met at all three corners. At tt and N = 12 the higher β lowers rj_n12_ps from 7.27 to 6.74 ps. The injection bench's β there (0.886) lies between the model bench's two readings, so rj_ps at tt now rests on the higher one.

## Spread of the sweep

Agreement now depends on the operating point alone, and the sweep's β moves with it by about as much as the 5% asked. At tt and N = 12, the injection bench's sweep was run from that bench's own code (coarse 17, fine 43), start state and first edge at three reference periods. These decks were built by `injection.correction_curve` outside signoff, with the models and cells of the run build/runs/model-after-tt (extracted ring).

| Reference period | β | Null (ps) |
| --- | --- | --- |
| 19.99477 ns, 3.2 ps a cycle shorter | 0.8511 | 247.55 |
| 19.99797 ns, the injection bench's | 0.8860 | 246.19 |
| 20.00113 ns, N free-running periods of its search | 0.9318 | 246.25 |

The period sets where the ring settles, and so where the sweep's points land. The curve is steeper before the null than after it, and single points scatter by 3 to 5 ps with the pulses before them, so β follows the points. At the model bench's own code (coarse 16, fine 108) the sweep read 0.9363 at its period and 0.9180 at the period at which its injected ring holds still, 4.4 ps a cycle shorter. At fast and N = 16 the two benches ran codes one fine step apart at periods 0.2 ps a cycle apart, and β still differs by 10.3%, because the held ring alternates from pulse to pulse there (injection_spread, 6.39 ps). A line over 60 or 80 ps, or a parabola over 80 ps, through the same points leaves the differences about as they are (0.884 against 0.942 at tt and N = 12 over 60 ps, 0.899 against 0.985 at fast and N = 16). The difference is in the points, not in the fit.

## Still open

- β agrees within 5% at tt with N = 16 and at slow, but not at tt with N = 12 (+5.68%) or fast with N = 16 (+10.34%), and at fast with N = 12 the injection bench gives no β (model_beta_agreement in signoff/pending).
- The benches agree by construction only where they run the same code, period and start state. That needs the injection bench's search and probe in the model bench, whose free runs took 13 to 25 runs a ratio in the CI run of 0e05a11 against 5 to 14 for the model bench's search, and whose probe does not settle at fast with N = 12, so this was not done.
- The sweep's own spread of about ±5% for ±3 ps a cycle also bounds the injection bench's β, and the injection_beta row at slow with N = 16 (0.885 against 0.85) has less margin than that.
- The injection bench was not run again. Its figures are from the CI run of 0e05a11, on the same circuits and deck.
