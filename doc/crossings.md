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
