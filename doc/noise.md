# Model bench and random jitter estimate

The model bench (`python3 -m benches.model`, bench `model` in signoff/ilcm.toml) simulates the blocks at one corner, turns the results into the edge-by-edge model's parameters and a noise budget, and then runs the logic against the model from reset. It prints `rj_ps` for the random_jitter row and `lock_time_us` for the lock_time row. ngspice has no periodic noise analysis and its devices are silent in a transient, so rj_ps is an estimate from simulated sensitivities and device noise. It is never a measured jitter, and every figure below comes from the model fed by schematic runs.

Run it at one corner with:

```
signoff sim signoff/ilcm.toml model --corner tt
```

The bench writes its decks, logs and the spectra by source (spectra_n12.csv, spectra_n16.csv) to its run folder. Draw the phase noise plot from that folder with:

```
python3 doc/phase_noise_plot.py build/signoff/ilcm.sim.model/spec/model/tt --name "run of signoff sim model --corner tt, schematic" --output doc/img/phase_noise_tt.png
```

## Ring

The ring runs on a held vring that is found for 600 and 800 MHz (N = 12 and 16) by a few short transients, and two more at ±20 mV give the gain df/dvring. The ring is loaded by the TDC, the output buffer and the top level's wire loads.

The impulse sensitivity of node p2 comes from one transient with 24 triangular kicks of 0.5 fC, one every six ring cycles, at phases spread over the cycle. A line of one common period is fitted to the three settled crossings of stage 3 either side of each kick, and the step between the two offsets is the kick's time shift. The sensitivity h(x) is that shift over the kicked charge, in s/C.

Device noise comes from .noise at 32 bias points over one unkicked cycle. All eight ring nodes are held at their transient voltages by sources, and the current noise into p2 is read through a current-controlled source, device by device, with flicker and white parts apart. Following Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (sections III and IV), the white part of every device enters as the cycle mean of h²S and the flicker part as the square of the cycle mean of h√S. The eight nodes are taken as equal and independent, which holds because the buffer loads of the nodes are matched.

## Other sources

| Source | How it is found | Transfer to the output |
| --- | --- | --- |
| ring supply | .noise on vring from the bias (its gate line filter included), DAC and regulator devices at the ratio's code, with the ring held at one bias point as load | times df/dvring, then as the ring's own noise |
| reference path | refbuf and pulsegen from a 50 MHz edge through 50 Ω to the rising edge of inj: at each driven node's crossing, the nodes are held and the node's noise current is divided by the current that drives it over the time the edge needs to reach mid-swing | through the injection, low-passed |
| output path | buffer B of stage 3 and the output buffer into 100 fF, the same way at each of their edges | added directly |

The reference source itself is taken as noiseless. The pulse generator's delay path, which sets the end of the pulse, is left out.

## Injection and tracking

A timing error e of the ring falls to (1 - β) e at each reference edge, and the tracking loop changes the ring's drift a reference cycle by a times e:

e[k+1] = (1 - β) e[k] + w[k] + d[k], d[k+1] = d[k] - a e[k]

where w[k] is the free-running ring's timing step over one reference cycle. The ring's own and supply noise see the resulting high-pass, and the reference path sees its complement. The loop gain a is the bang-bang gain for a sign detector that sees a Gaussian error (a quarter fine step a cycle after the second sign change, times the drift of one fine code, times √(2/π) over the error rms). The error rms is found by iteration and includes the lock's dither of 1.4 fine steps peak to peak.

β and the phase-correction curve are measured in this bench, at its corner, on the injection bench's own deck and with its own fit (reference buffer, pulse generator, bias, DAC, regulator and ring, with the TDC and output buffer as loads). At N = 12 and 16 the ring runs free on the regulator, starting at the code whose operating point gives the ratio's vring. Each run steps the fine code by the miss over the local gain of the last two readings at least four fine codes apart (the nominal gain when there are none), and the band by the logic's band step of 66 fine codes when the fine code would pass a rail, until the ring is within 0.1% of the target. The first code runs twice, because its regulator starts from a rough guess, and a code runs again while vring moves by more than 3 mV over its window. After nine runs the closest settled one is kept, and the bench stops when even that one misses by more than 1.5%. A timing run places the first reference edge so that the pulse holds the crossing that the loop holds. The injection bench's sweep then runs at a reference period of N free-running ring periods, as the last free run read them, so that the search's miss of the target does not move the ring off the null. It takes three settling edges and fifteen more, each moved against the ring by −150, +150, −70, +70, −40, +40, +40, −40, −20, +20, +20, −20, 0, 0 and 0 ps, and then three reference cycles with injection off, in which the same reading of the free ring gives the bias that is taken off every correction. The correction of each pulse is read against where the stage-1 crossing falls in the pulse, and β is minus the slope of a line through the points within 40 ps of the null. At least three of them must lie on each side of the null. Otherwise the sweep is run again at the period at which the injected ring holds still, read between the pulses of its last two cycles, and the bench fails after three sweeps. The injection bench's probe, which gives that bench its held correction, spread and trim period, is not run here. Each ratio's noise estimate uses its own β, and beta_used is the lower of the two.

The lock-time runs take the same curve with its null moved to zero. Points within 40 ps of the null are replaced by the fitted line, so that the model's β equals the measured one, and the points beyond are kept. N = 12 and 13 use the curve of N = 12, N = 15 and 16 use that of N = 16, and N = 14 uses the one of lower β. The curve reaches about 150 ps either side of the null, and the model holds its end values beyond that.

## Block parameters and lock time

Operating points of the bias, DAC and regulator at every third coarse code (and code 63), at fine codes 0, 64 and 127, give vring, and the codes between are interpolated. The ring is held at the bias point of the ratio's held vring. Below that vring a node held high would feed vring backwards, so a code whose vctl lies below the held vring takes its vctl plus the regulator's offset at the lowest code that reaches it, and the codes above keep their own vring. The ring's frequency against vring from the ring transients then gives each band's end frequencies for the model, and operating points at the ratio's own code give the gain of one fine code and the fine step of DAC current.

The bias settling time is the time from bias_en rising until the DAC current, averaged over 50 ns, stays within one fine step of its final value, with the ring disabled as in BIAS, so the gate line filter's bypass is closed. A second deck holds the ring at its bias point, raises ring_en 0.5 us in, and reads the DAC current's move as the bypass opens. The logic's bias_time register is written with that time, rounded up, and the model runs from reset release at N = 12 to 16 for at most 4000 reference cycles. Its noise a reference cycle is the free-running ring and supply noise over one reference cycle, the worse of the two ratios. lock_time_us is the longest time to LOCKED with out_en. When a ratio never locks, it is counted in unlocked_ratios and lock_time_us is not printed, so the row fails as not measured.

| Printed figure | Meaning |
| --- | --- |
| rj_ps | worst of rj_n12_ps and rj_n16_ps, 10 kHz to 25 MHz |
| rj_SOURCE_nN_ps | share of each source (ring, supply, reference, outbuf) at ratio N |
| rj_ring_free_nN_ps | the free-running ring, for comparison only |
| ring_gain_nN_mhz_per_v, fine_gain_nN_pct | df/dvring and one fine code's step at ratio N |
| tracking_loop_gain_nN | linear gain a of the tracking loop |
| bias_settle_us | DAC current within one fine step after bias_en |
| bypass_step_lsb, bypass_largest_lsb | the DAC current's move, in fine steps, when ring_en rises and the gate line filter's bypass opens: its mean over 0.3 us at the end of a 2.5 us run, and its largest value after the edge |
| lock_time_nN_us, lock_time_us | reset release to LOCKED with out_en |
| bias_time_nN, unlocked_ratios | bias_time written for the run, and the ratios that never locked |
| beta_nN, beta_used | β measured at ratio N, and the lower of the two |
| null_nN_ps | the curve's null at ratio N, after the pulse start |
| cpu_minutes | the bench's own CPU time, ngspice included |

## Results

The figures below are the model bench's in the CI run of 787661e (`signoff run signoff/ilcm.toml`, extracted ring, the other blocks from their schematics), with the bias cell's gate line filter. Every figure is from the model fed by those runs, and the jitter figures are estimates.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| rj at N = 12 (ring, supply) | 4.64 ps (2.01, 4.15) | 3.38 ps (1.93, 2.72) | 5.14 ps (1.96, 4.66) |
| rj at N = 16 (ring, supply) | 3.89 ps (1.55, 3.53) | 3.43 ps (1.63, 2.98) | 4.24 ps (1.57, 3.84) |
| reference path and output path, worst | 0.52 and 0.13 ps | 0.54 and 0.14 ps | 0.90 and 0.14 ps |
| df/dvring at N = 16 | 1818 MHz/V | 1354 MHz/V | 2363 MHz/V |
| fine step at N = 12 and 16 | 0.0195% and 0.0133% | 0.0147% and 0.0112% | 0.0225% and 0.0150% |
| β at N = 12 and 16 | 0.935 and 0.947 | 1.112 and 0.889 | 1.122 and 1.040 |
| bias settling | 5.27 us | 6.13 us | 4.54 us |
| lock time, worst of N = 12 to 16 | 15.06 us (N = 14) | 15.96 us (N = 16) | 14.16 us (N = 14) |
| CPU time of the bench | 20.4 min | 20.4 min | 23.7 min |

random_jitter (10 ps), the plan's 7.5 ps (row rj_budget) and lock_time (20 us) are met at every corner. Before the filter the supply's share was 4.1 to 7.4 ps and rj 5.47 to 7.70 ps (CI run of 61b496a), and the bias cell gave most of the supply's share below 1 MHz (doc/notes/supply-noise-replica-flicker.md). The supply is still the largest source.

Because the curve comes from the injection bench's deck and fit, the two benches' β differ only by their operating points: the code that each search ends at, the reference period and the supply state that the sweep starts from. `make beta-agreement` prints both at every corner and ratio of a signoff run (the CI run's folder by default, or the folders in AGREEMENT_RUNS) and fails where they differ by more than 5% or either is missing (`doc/notes/model-curve-from-injection-bench.md`).

## Planted faults

The patch tests/faults/circuit_bias_filter_length.patch draws the gate line filter's resistor with its width and length swapped (420 by 1 µm), so the line is unfiltered, and signoff/ilcm.toml expects it to fail rj_budget. Applied to a copy of the tree of 183d595 and run at fast with the command above, it read rj_ps 7.704 ps against the plan's 7.5 ps, and random_jitter's 10 ps held.

The older patch tests/faults/circuit_bias_core_area.patch draws the bias core's NMOS devices at 1.6/0.8 in place of 16/8, and is expected to fail random_jitter. Before the filter it raised rj_ps to 16.1 to 25.0 ps over the corners (CI run of 61b496a). Behind the filter the core's flicker stays under the pole, and the same run with this patch read 5.16 ps at fast and 4.61 ps at tt, so the fault is no longer caught. It stays in as a listed miss in `signoff/pending`.

![Phase noise by source at tt, CI run of 787661e](img/phase_noise_tt.png)
