# Block benches at the crossings

The corners of the sign-off pair process with supply, temperature and passives so that their spreads partly cancel. The crossings break those pairs: slow and cold, fast and hot at low supply, and the passives against the transistors. Each block's shortest bench was run once at each crossing, outside CI, by

```
make -j2 crossings CROSSING_RUNS="tuning sampler injection@ratio=16"
```

which runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING` for each bench and crossing and keeps the logs in `build/crossings/`. The run was made on commit 214bf8f (schematic with junction areas and estimated wire loads). The vreg, dac and N = 12 injection runs of the target were not run.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| slow_cold | ss | 1.71 V | -40 °C | high |
| fast_hot | ff | 1.71 V | 125 °C | low |
| slow_passives_low | ss | 1.71 V | 125 °C | low |
| fast_passives_high | ff | 1.89 V | -40 °C | high |

## Results

| Bench | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- |
| tuning: f(0,0), limit at most 600 MHz | not measured, the ring ran below 350 MHz at codes (13, 64) and (0, 0) | 841.4 MHz, missed | 775.7 MHz, missed | not measured, the ring ran below 400 MHz at (0, 0) |
| tuning: f(63,127), limit at least 800 MHz | not measured | 1433.3 MHz | 1236.0 MHz | not measured |
| tuning: overlap and fine step | not measured | 0.413, 0.020% | 0.388, 0.025% | not measured |
| sampler: resolve 2 mV, limit 2 ns | not measured, the ring made 18 cycles in the window | 0.410 ns | 0.655 ns | 0.337 ns |
| injection, N = 16: beta, trim code, zero shift | not measured, the free-running search found the ring too slow at codes (16, 64) | not measured, 800 MHz lies below band 0 | 0.959, 54, 0.31 codes (met) | 1.014, no single flip code, 1.21 codes (two missed) |

The tuning range moves far more than at the corners. At the corners the beta multiplier's resistor spread and its temperature dependence cancel, and f(32, 64) stays within 1.02 of itself. At the crossings they add: with low resistors and a hot die the bias current rises enough that even the lowest code runs at 776 to 841 MHz, and with high resistors and a cold die it falls until the ring runs below 350 MHz at mid codes. This is the case that the design review gave as R7 and T6 (the bias temperature coefficient chosen against the ring's). The bias has not yet been changed, so the range rows miss at the crossings, and the blocks that start from the tuning search (the sampler and injection benches) cannot find their operating point at slow_cold.

At fast_passives_high the injection bench found no single trim code at which bb flips, and the zero-drift codes with injection on and off differ by 1.21 codes, the same two misses that fast at N = 12 shows at the corners (a trim step of about 0.8 ps there).

The misses stand in `signoff/pending` (crossing_tuning_range, crossing_injection_fast and the budget_bias_temperature row). Note that the rows of the sign-off corners are met, and that a bias whose current follows the ring's need over temperature and resistor spread is required before the corners count as closed.

## Injection bench at the crossings on the drawn ring (commit 2f4eacf)

The injection bench ran once at the four crossings and at tt_cold and tt_hot, at N = 12 and 16, with

```
make -j8 crossings CROSSING_RUNS="injection@ratio=12 injection@ratio=16" CROSSING_CORNERS="slow_cold fast_hot slow_passives_low fast_passives_high tt_cold tt_hot"
```

on commit 2f4eacf, whose decks hold the drawn ring's extracted netlist. tt_cold and tt_hot are the tt process at 1.8 V, at -40 and 125 °C. Each run took 5.5 to 7.5 CPU minutes, eight at a time on the eight cores.

| Crossing, N | beta | Trim code | Zero shift (codes) | Spread (ps) | Curve step (ps) | Null / pulse (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold, 12 | 1.030 | 39 | 0.033 | 0.92 | 17.83 | 220.9 / 280.5 |
| slow_cold, 16 | not measured: 800 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| fast_hot, 12 | not measured: 600 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| fast_hot, 16 | 0.639, missed | none, bb low at every code | 0.033 | 1.90 | 17.32 | 69.3 / 138.6 |
| slow_passives_low, 12 | not measured: 600 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| slow_passives_low, 16 | 0.898 | none, bb low at every code | 0.012 | 0.88 | 13.78 | 179.8 / 234.7 |
| fast_passives_high, 12 | not measured: the held ring did not settle in 3 probe runs, its last two pairs of corrections 3.6 ps apart | | | | | |
| fast_passives_high, 16 | 0.922 | 43 | 0.105 | 0.50 | 18.18 | 129.6 / 163.8 |
| tt_cold, 12 | 0.896 | 39 | 0.098 | 0.78 | 22.09 | 154.2 / 202.2 |
| tt_cold, 16 | not measured: 800 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| tt_hot, 12 | 0.972 | 35 | 0.126 | 1.00 | 17.57 | 101.8 / 165.5 |
| tt_hot, 16 | 0.865 | none, bb low at every code | 0.045 | 0.82 | 13.36 | 97.1 / 161.9 |

- Five of the twelve runs give no figure or no flip because of the tuning range (issue on the bias and range): at fast_hot and slow_passives_low 600 MHz lies below band 0, and at slow_cold and tt_cold 800 MHz lies above band 63.
- Where the ring runs hot at N = 16 (fast_hot, slow_passives_low, tt_hot) bb reads low at every trim code, so the flip lies beyond code 63 there, and at fast_hot beta falls to 0.639 with the null at half of a 139 ps pulse. The pulse narrows with temperature, because it ends after VDD inverters, while the gap from trk_clk follows the ring (review_null_over_temperature).
- At fast_passives_high and N = 12 the held ring alternates from one pulse to the next, as at the fast corner, and the probe does not settle. At N = 16 it now gives a single flip at 43 and a zero shift of 0.105 codes, where the schematic gave none and 1.21 codes.
- The trim codes found lie at 35 to 43, and the spread is at most 1.90 ps wherever the probe settles.

## Injection bench at the crossings with the pulse generator timed by the ring (commit 2ef0fb4)

The same command as above ran on commit 2ef0fb4, whose pulse generator takes both edges of the pulse and trk_clk from its chain of ring-stage copies on vchain (doc/notes/pulsegen-ring-timed.md), with the 10 µm switch. Each run took 6.9 to 11.9 CPU minutes, up to four at a time beside other runs.

| Crossing, N | beta | Trim code | Zero shift (codes) | Spread (ps) | Curve step (ps) | Null / pulse (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold, 12 | 0.973 | none, bb changes 5 times over codes 9 to 15 | 0.043 | 3.10 | 17.14 | 236.7 / 268.2 |
| slow_cold, 16 | not measured: 800 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| fast_hot, 12 | not measured: 600 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| fast_hot, 16 | 1.004 | none, bb high at every code | 0.038 | 0.71 | 19.66 | 204.4 / 226.9 |
| slow_passives_low, 12 | not measured: 600 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| slow_passives_low, 16 | 0.875 | 31 | 0.030 | 0.42 | 15.52 | 149.5 / 195.7 |
| fast_passives_high, 12 | 0.952 | none, bb changes 3 times over codes 57 to 62 | 0.065 | 0.18 | 19.31 | 257.7 / 268.1 |
| fast_passives_high, 16 | 1.039 | 34 | 0.072 | 0.25 | 20.87 | 180.5 / 197.5 |
| tt_cold, 12 | 1.114 | none, bb changes 7 times over codes 25 to 31 | 0.052 | 14.45 | 24.67 | 246.2 / 264.5 |
| tt_cold, 16 | not measured: 800 MHz lies outside bands 0 to 63 at fine code 64 | | | | | |
| tt_hot, 12 | 1.096 | none, bb high at every code | 0.182 | 0.85 | 20.81 | 269.0 / 297.5 |
| tt_hot, 16 | 1.037 | 57 | 0.030 | 0.38 | 20.14 | 186.2 / 209.7 |

- **The flip moves far more with temperature than with the previous pulse generator.** On the tt process at N = 12 it lies near 28 at -40 °C, at 46 at 27 °C (CI run of 0e05a11) and above 63 at 125 °C, so it moves by more than 35 codes (about 45 ps at 1.28 to 1.30 ps a code) where it moved by 4 codes before. At N = 16 it moves from 30 at 27 °C to 57 at 125 °C. At N = 12 the trim step decks of the runs below put trk_clk at mid code 946.0 ps after ref_in at -40 °C and 874.6 ps at 125 °C, 71 ps earlier, while the injection bench puts the null 1622.8 and 1610.3 ps after ref_in, 12.5 ps earlier. The gap from trk_clk to the null therefore grows by about 59 ps: the pulse starts 36 ps later after trk_clk (the chain's copies rd2 to rd4 with lb1 and lb2), and within a pulse that widens from 258 to 292 ps the null moves from 246 to 269 ps after its start (rd4 to rd6 with eb1 and eb2). vring at 600 MHz falls from 1.204 V at -40 °C to 1.091 V at 125 °C. The chain's copies each carry one edge, and a rising and a falling ring stage move in opposite directions with temperature, which the ring cancels over a period and the chain does not (doc/notes/flip-over-temperature-chain.md).
- **The held ring alternates at tt_cold and slow_cold with N = 12** (spread 14.45 and 3.10 ps), as at the fast corner, and bb changes several times over neighbouring trim codes there.
- Beta lies at 0.875 to 1.114 where it is measured, over the plan's 1.0 at five of the eight runs that gave it.
- Five of the twelve runs give no figure because 600 or 800 MHz lies outside the bands there (crossing_tuning_range).

## Sampler trim held over temperature

CAL finds the sampler trim once, at start-up. A chip that calibrates at one end of the temperature range and then runs at the other keeps that trim, so the sampler's flip point may move against the ring by the change of its offset over temperature. The offset budget allows 3 ps for the trimmed sampler offset, and the specification allows 20 ps of edge deviation peak to peak. Two corners of `crossings/crossings.toml` hold the typical process, supply and passives at the two ends (tt_cold at -40 °C and tt_hot at 125 °C, both 1.8 V). You run the case with

```
make -j2 trim-temperature
```

which runs the loop bench at N = 16 at both corners with CAL, then again at each corner with the trim that CAL found at the other (the loop bench reads it from ILCM_HELD_TRIM and runs no CAL). It also runs a deck that steps the trim on the injection deck at each corner's zero-detuning code and reads the delay from ref_in to trk_clk at codes 0, 16, 32, 48 and 63, so that a trim step can be given in picoseconds. The logs are kept in `build/trim/`, failed runs with their exit status, and the target ends with a summary. The figures below come from the run of commit 8a83aba (the circuits of 50af9cc), schematic with junction areas and estimated wire loads. Each loop run took 16 to 22 CPU minutes, and each trim step run (its search and one deck) about 4 minutes of wall time.

| Run | Corner | Trim | Trim from | edge_dev_pp_ps | spur_dbc | locked_cycles | settled_offset_codes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| CAL | tt_cold | 7 | CAL at tt_cold | 11.73 | -43.57 | 10 | -0.93 |
| held | tt_cold | 0 | CAL at tt_hot | 20.27 (missed) | -36.77 | 10 | 2.12 |
| CAL | tt_hot | 0 | CAL at tt_hot, ran off the bottom of the trim | 6.69 | -49.30 | 10 | 0.03 |
| held | tt_hot | 7 | CAL at tt_cold | 9.15 | -47.92 | 10 | -2.38 |

The held run at tt_cold exited 1 because signoff judged its edge deviation a miss. The other three runs exited 0.

| Corner | Delay from ref_in to trk_clk, codes 0 and 63 | Trim step (least squares over five codes) | Fine gain | Drift a reference cycle a fine code |
| --- | --- | --- | --- | --- |
| tt_cold | 766.5 and 843.9 ps | 1.224 ps | 124.4 kHz | 3.11 ps |
| tt_hot | 720.6 and 798.7 ps | 1.228 ps | 190.7 kHz | 4.77 ps |

CAL at tt_hot read bb low (ring fast) at every code from 32 down to 0 and sat at 0 for 8 cycles, so the flip lies at or below code 0 there, and the first CAL failed (see the note on the trim over temperature). At tt_cold CAL ended at code 7. The offset change from one end to the other is therefore at least 7 codes, which is 8.6 ps at either temperature, against the 3 ps share of the budget. The loop itself gives a second reading. The settled code moves by 3.05 fine codes at tt_cold when the trim goes from 7 to 0, and by 2.41 codes at tt_hot when it goes from 0 to 7, which is 9.5 and 11.5 ps of drift a reference cycle.

The injection bench at the same corners (`signoff sim crossings/crossings.toml injection --corner C --at ratio=16`, same commit) finds the flip with the injected ring held at zero drift at code 12 at tt_cold and at code 2 at tt_hot, 10 codes or 12.2 ps apart. Code 2 misses the project's injection_trim_code range of 8 to 55, which the sign-off corners do not test at 125 °C on the tt process. Its other rows are met at both ends (beta 1.1145 and 0.9469, zero shift 0.032 and 0.047 codes).

The edge deviation still meets the specification's 20 ps at tt_hot with the cold trim (9.15 ps), and misses it by 0.27 ps at tt_cold with the hot trim (20.27 ps, with the spur at -36.8 dBc against -35 dBc). So the trim found at one end of the range cannot be kept at the other, and review_trim_temperature stays in `signoff/pending` with these figures.

## Sampler trim over temperature with the pulse generator timed by the ring (commit 2ef0fb4)

`make -j3 trim-temperature TRIM_RATIO=12` and `make -j2 trim-temperature TRIM_RATIO=16` ran on commit 2ef0fb4 (extracted ring, tt process at 1.8 V). The targets stop at a failed run, so the remaining N = 12 runs were made with `make -k`.

| N | Run | Trim | CAL cycles | Settled offset (codes) | Edge deviation | Spur | Model agreement | Drift between pulses | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 12 | tt_cold, CAL | 42 | 55 | -5.12 | 20.98 ps, missed | -40.34 dBc | 18.49% | -16.22 ps | 16.41 |
| 12 | tt_hot, CAL | failed, trim held at 63 | 41 | 11.88 | 48.54 ps, missed | -30.53 dBc | 12.76% | +48.94 ps | 15.02 |
| 12 | tt_hot, trim 42 from tt_cold | 42 | not run | 30.07 | 76.89 ps, missed | -26.51 dBc | 17.38% | +76.39 ps | 14.14 |
| 12 | tt_cold, trim from tt_hot | not run, CAL at tt_hot failed | | | | | | | |
| 16 | tt_cold, CAL | not run: 800 MHz lies outside bands 0 to 63 at fine code 64 | | | | | | | |
| 16 | tt_hot, CAL | 56 | 47 | 0.03 | 4.41 ps | -54.83 dBc | 4.80% | +2.86 ps | 19.40 |

The trim step deck gave 1.278 ps a code at tt_cold and 1.299 ps at tt_hot at N = 12.

- **CAL fails at 125 °C with N = 12.** The flip lies above code 63 there (the injection bench above), so CAL's first step runs into the top of the trim and the sequence would end in FAIL. With the previous pulse generator CAL ended at 55 there (commit ac0d6b8).
- **At -40 °C with N = 12** the held ring alternates from one pulse to the next, CAL ends at 42 against a flip near 28, and the edge deviation misses by 0.98 ps.
- **The cold trim does not hold at 125 °C.** With trim 42 from tt_cold, the loop at tt_hot settled 30 codes from the zero-detuning code, with 76.89 ps of edge deviation.
- **At N = 16** only tt_hot ran, and CAL ended at 56 against the injection bench's 57, with 4.41 ps of edge deviation.
- The trim tracking in LOCKED cannot help where CAL fails, and its 1.5-code lag is small against a flip that moves by more than 35 codes.

## Sampler trim over temperature with CAL's null search (commit ac0d6b8)

CAL now ends with a null search (doc/notes/cal-null-search.md). These runs were made at N = 12 on the tree of commit ac0d6b8 with `signoff sim crossings/crossings.toml loop --corner C --at ratio=12`, and with ILCM_HELD_TRIM set to the other corner's CAL trim for the held runs (extracted ring, tt process, 1.8 V). The tt_cold CAL run was made on the tree just before the rule for a search that runs into an end of the trim was added, and that rule does not act there, because its search stayed inside the trim.

| Run | Trim | CAL cycles | Settled offset (codes) | Edge deviation | Spur | Model agreement | Drift between pulses |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold, CAL | 42 | 68 | -5.88 | 6.91 ps | -48.61 dBc | 3.38% | -11.92 ps |
| tt_hot, CAL | 55 | 55 | 12.88 | 29.13 ps, missed | -36.55 dBc | 11.47% | -23.53 ps |
| tt_cold, trim 55 from tt_hot | 55 | not run | -9.12 | 17.53 ps | -40.42 dBc | 6.36% | -20.68 ps |
| tt_hot, trim 42 from tt_cold | 42 | not run | 16.72 | 10.38 ps | -47.81 dBc | 5.98% | -6.77 ps |

- **tt_cold:** the first step ended near 32, as CAL did before, and the null search moved the trim to 42, three codes from the injection bench's flip at 39. The edge deviation fell from 25.45 to 6.91 ps.
- **tt_hot:** the first step ended at 59, 24 codes above the flip at 35, and the null search ran into code 63, so CAL ended at 55, the bound that the end gives. The loop settles 12.9 codes from the search's zero-detuning code there, so the held code is far from zero drift, and the room beyond the first trim is too small. The edge deviation is 29.13 ps.
- **Held trims:** the trim found at either end holds edge_deviation and reference_spur at the other: the tt_cold trim gives 10.38 ps and -47.81 dBc at tt_hot, and the tt_hot trim gives 17.53 ps and -40.42 dBc at tt_cold, with less margin.
- The drift between pulses is large and of either sign here, while the edge deviation is small at tt_cold, so the line through the edges between pulses is dominated by the bend of the ring's phase within the cycle at these temperatures (loop_drift in `signoff/pending`).

CAL ends inside the trim at both ends, and each end's trim holds both rows at the other, but CAL's own trim at tt_hot misses edge_deviation, and the flip still moves 4 codes (about 4.9 ps) over the range against the 3 ps share. The logic does not yet keep the trim on the null while locked, so review_trim_temperature stays in `signoff/pending`. N = 16 was not run again, because the ring does not reach 800 MHz at tt_cold and the flip lies outside the trim at tt_hot (below). The four runs took 11.0 to 17.0 CPU minutes each.

## Sampler trim over temperature on the drawn ring (commit fba40d4)

The runs above were made on the schematic. These runs were made on commit fba40d4, whose decks hold the drawn ring's extracted netlist, through crossings/crossings.toml with the two temperature corners of the tt process at 1.8 V:
- `make -j2 trim-temperature` ran the loop bench at N = 16.
- The same commands, `signoff sim crossings/crossings.toml loop --corner C --at ratio=12`, ran at N = 12 by hand, the held-trim runs with ILCM_HELD_TRIM set to the other corner's CAL trim, which benches.trim_temperature read from its run.
- The injection bench ran at N = 12 with `signoff sim crossings/crossings.toml injection --corner C --at ratio=12`.

### N = 16

- **tt_cold:** the search found the ring too slow. Coarse 63 with fine 64 gave 752.6 MHz with vring at 1.271 V, and the bench stopped with "800 MHz lies outside bands 0 to 63 at fine code 64". So at -40 °C on the tt process, the drawn ring does not reach 800 MHz within the fine range's middle (crossing_tuning_range). On the schematic this corner reached 800 MHz and CAL ended at trim 7.
- **tt_hot:** CAL ran off the bottom of the trim and failed at cycle 42, with the trim held at 0, as on the schematic. The loop then ran at trim 0: edge deviation 12.72 ps, spur -43.99 dBc, model agreement 4.66%.
- The make target stopped at the first failed run, so neither held-trim run nor either trim-step run was made at N = 16.
- The injection bench at tt_hot (`signoff sim crossings/crossings.toml injection --corner tt_hot --at ratio=16`) read bb low at every coarse trim code, so the flip lies outside 0 to 63 there and no trim code was measured (beta 0.8651, null 97.1 ps after the pulse start, zero shift 0.045 codes, 9.89 CPU minutes). On the schematic it lay at code 2.

### N = 12

| Run | Trim | CAL cycles | Settled offset (codes) | Edge deviation | Spur | Model agreement |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold, CAL | 32 | 10 | -1.12 | 25.45 ps, missed | -41.50 dBc | 21.15%, missed |
| tt_hot, CAL | 59 | 35 | 11.93 | 32.53 ps, missed | -35.22 dBc | 11.04% |
| tt_cold, trim 59 from tt_hot | 59 | not run | -10.07 | 20.95 ps, missed | -39.02 dBc | 7.85% |
| tt_hot, trim 32 from tt_cold | 32 | not run | 19.07 | 6.69 ps | -51.67 dBc | 3.80% |

The injection bench, with the injected ring held at zero drift, puts the flip of bb at:
- trim code 39 at tt_cold (beta 0.8955, null 154.2 ps after the pulse start, zero shift 0.098 codes);
- trim code 35 at tt_hot (beta 0.9717, null 101.8 ps after the pulse start, zero shift 0.126 codes).

### What the runs show

- **The flip moves little at N = 12.** Over the temperature range it moves 4 codes, about 4.9 ps at 1.22 ps a code, against the 3 ps share of the budget.
- **CAL moves far more than the flip.** It ended 7 codes below the flip at tt_cold and 24 codes above it at tt_hot, in 35 cycles. At tt_hot the loop then ran with the largest edge deviation of the four runs.
- **The cold trim did best at tt_hot:** trim 32, 3 codes from the flip there, gave 6.69 ps.
- **CAL's end, not the flip, sets most of the temperature error here.** That is the fault of CAL off the injection null that the issue on the injection timing names.
- **CAL's own trim misses edge_deviation at both ends.** With it, edge_deviation is missed at both ends of the range at N = 12 on the drawn ring, so review_trim_temperature stays in `signoff/pending` with these figures.

CPU time of the N = 12 runs:
- the CAL runs took 21.18 CPU minutes at tt_cold and 23.89 at tt_hot;
- the held runs took 15.55 and 16.24;
- the injection runs took 9.45 and 10.76.

They ran four to six at a time on the eight cores.

## DAC band hop at the crossings (commit 96b22ba)

The DAC bench ran once at the four crossings and at tt_cold and tt_hot, with

```
signoff sim crossings/crossings.toml dac --corner CROSSING --samples 0
```

on commit 96b22ba (schematic of the bias and DAC). The coarse unit is the DAC current's step at each of the 63 band boundaries in fine steps, and the hop move is the current's change at a band hop with the logic's band step of 66, against the row band_hop_step's 0.5 fine steps.

| Crossing | Coarse unit (fine steps) | Worst hop move (fine steps) |
| --- | --- | --- |
| slow_cold | 66.44 to 66.57 | -0.57, missed |
| fast_hot | 69.30 to 69.93 | -3.93, missed |
| slow_passives_low | 70.73 to 72.33 | -6.33, missed |
| fast_passives_high | 64.32 to 64.37 | +1.68, missed |
| tt_cold | 66.03 to 66.11 | +0.11 |
| tt_hot | 67.91 to 68.08 | -2.08, missed |

The coarse and fine unit devices differ in width, length and stacking, so their ratio follows the bias level, which the crossings move most (crossing_band_hop in `signoff/pending`, `doc/notes/band-hop-step.md`).

