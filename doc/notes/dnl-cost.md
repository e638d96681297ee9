# Cost of the dnl bench

The dnl bench finds the zero-detuning code at 800 MHz by free runs and then makes one run with injection on at the fine code eight steps off. In that run the TDC is clocked every second ring cycle in the six undisturbed slots of each reference period, 144 samples over 24 periods (18 a state). The injection run takes about four fifths of the bench's ngspice time points, so its length sets the cost.

Every figure below is from the schematic, run on one machine shared with other benches (load average 6 to 9 on 8 cores) with `signoff sim signoff/ilcm.toml dnl --corner C --samples 0 -j 1` for tt, slow and fast, and `signoff sim signoff/ilcm.toml dnl --corner tt --samples 2 -j 1` for the first two mismatch samples. Under that load one deck's transient time per point varied by a third between runs, so compare the runs by their time points. Points are ngspice's accepted time points, summed over the free runs and given for the injection run.

## Where the time goes

On bfa6a62 the search takes 3 to 5 free runs of 38 ns (about 1565 points each) and the injection run is 532.5 ns (23.4 to 23.9 thousand points, 4.1 Newton iterations a point). The injection run is limited by the 25 ps largest step (50 steps a ring cycle), which alone gives 21300 points. A further 2240 points (9.5%) are the short steps that ngspice takes after each of the 680 corners of the reference and TDC clock sources. Device evaluation is four fifths of the transient time. Every saved vector is read.

The first free run started the regulator from a guessed vring of 0.62 of the supply and read 3% high, so its code was always run again. That second run started 8.5 mV above the settled vring at tt, and in every run it still moved by 0.3 to 0.6 mV over its window, which put its reading 6 to 10 fine steps low. In sample 2 the next step therefore landed 11 steps off, and the search took 5 runs.

## Changes

- The first run starts the regulator from its operating point (no carried state), where vring starts within 3 mV of its settled level. It still reads about 0.75% low, because the compensation node starts 75 mV above its level with the ring running, so the code is run again unless vring moves by less than 0.2 mV. The second run now moves by 0.0 mV over its window at every corner and sample, and reads the settled frequency.
- The search's nominal fine step is 0.018% instead of 0.015%. The settled runs read 0.016 to 0.019% near zero detuning, and the low value made the first step fall short by about a fifth.
- The first reference edge of the injection run comes at 2.5 ns instead of 10 ns. The ring keeps its period from its first cycle (1247.3 to 1249.7 ps over the first eight cycles at tt on bfa6a62), and the two settling pulses before the first sample are kept. The run is 525 ns.
- `cpu_minutes` is now the user plus system time of the bench and every ngspice run, from `ilcm.spice.cpu_minutes()`. It used to count ngspice's transient time only, which left out model loading and the bench's own Python, about 3% at tt.

## Figures

The rows marked ba67513 ran with the operating-point start and the earlier first edge, and the old fine step. The rows marked 562786a also have the new fine step. "cpu" is the bench's printed `cpu_minutes`, which before the change counted transient time only.

| Run | Commit | Free runs | Search points | Injection points | Zero detuning (coarse, fine) | cpu | dnl_lsb | crossing_dnl_lsb | untrimmed_clock_lead_ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | bfa6a62 | 3 | 4692 | 23539 | 28, 13 | 7.68 | 0.1133 | 0.1559 | 42.73 |
| tt | ba67513 | 4 | 6256 | 23222 | 28, 14 | 8.87 | 0.0869 | 0.1563 | 37.86 |
| sample 1 | bfa6a62 | 5 | 7818 | 23493 | 27, 19 | 8.46 | 0.1135 | 0.1554 | 24.69 |
| sample 1 | ba67513 | 4 | 6255 | 23217 | 27, 19 | 9.78 | 0.1146 | 0.1556 | 25.27 |
| sample 2 | bfa6a62 | 5 | 7820 | 23529 | 28, 31 | 8.22 | 0.2171 | 0.2550 | 19.33 |
| sample 2 | ba67513 | 4 | 6259 | 23229 | 28, 31 | 9.92 | 0.2151 | 0.2550 | 19.80 |
| slow | bfa6a62 | 5 | 7785 | 23366 | 27, 43 | 8.60 | 0.1624 | 0.1856 | 91.47 |
| slow | 562786a | 4 | 6228 | 23069 | 27, 44 | 9.12 | 0.1680 | 0.1855 | 88.81 |
| fast | bfa6a62 | 4 | 6345 | 23909 | 29, 47 | 10.55 | 0.1424 | 0.1529 | 11.55 |
| fast | 562786a | 4 | 6343 | 23602 | 28, 112 | 9.85 | 0.0726 | 0.1531 | 24.77 |

The figures of bfa6a62 equal those of the CI run of 22e2e48 at every corner and in sample 2. The whole command of the first tt run took 7.90 CPU minutes (/usr/bin/time), against 7.68 printed.

On ba67513 the two mismatch samples took one free run fewer and the whole bench 5.9% fewer points, while tt took one run more (4.4% more points). At tt the settled reading at fine code 64 (807.3 MHz, against 806.1 MHz read while vring still rose) showed that the nominal fine step was low: the step from it landed at code 3, 13 steps short, so a fourth run followed. A replay of the search on the settled readings of these runs, with the fine step of 562786a, takes 3 runs at tt, 4 in sample 1 and 3 in sample 2, counting the run from the operating point. The mismatch samples were not run on 562786a. At slow 562786a took 4 runs against 5 and 6.0% fewer points in all. At fast 562786a took 4 runs, as bfa6a62 did, because the settled reading at code 64 (792.3 MHz) lets the search stay in band 28.

## Why the figures move

The crossing figure, which depends on the ring and its buffers only, moves by at most 0.0004 LSB, so the ring and TDC run as before. The TDC figures move because the samples fall at other phases. The first edge moved by 7.5 ns, and the search now ends at a code read from a settled regulator, so at tt the injection run is at fine code 22 instead of 21. At tt the boundary between states 1010 and 1011 moved by one sample, so 1010 reads 0.050 LSB instead of 0.113 and 1011 reads 0.051 instead of 0.000. One sample moves a state's width by 0.056 LSB, and each boundary is known only within the gap between its two bracketing samples, so both figures are equally true and the change lies within the bench's resolution. In the mismatch samples, at the same codes, every state moves by at most 0.003 LSB. At slow, one fine code higher, the states move by up to 0.06 LSB (0101 reads 0.168 instead of 0.121, 0100 -0.043 instead of 0.016), again one sample.

At fast the figure moves by more than one sample, from 0.1424 to 0.0726 LSB, and the untrimmed tracking clock's lead from 11.6 to 24.8 ps. The search of 562786a ends in band 28 at fine code 112 rather than in band 29 at code 47, so injection runs at fine code 120. Both codes lie within two fine steps of 800 MHz and leave room for the offset. Near the top of band 28 the fine step is 0.175 MHz (from codes 112 and 117) against 0.146 MHz at code 47 of band 29, so by those steps the ring runs about 1.4 MHz rather than about 1.2 MHz off the reference between pulses. State 0100 reads 0.073 LSB instead of 0.142 and 0110 reads -0.056 instead of -0.136, so the boundary between them moved by 0.07 to 0.08 LSB, while the crossing figure stays at 0.153. Which band the search ends in is therefore part of the figure at fast, by more than the bench's resolution. The bench does not fix the band. A search that keeps the injection code away from the ends of the fine range would make it depend less on the search's steps, and was not built.

## In CI

The CI run of 9d2324c (fresh clone, schematic) ran the bench of 562786a at every corner and in the ten mismatch samples. The corners read as in the table above (0.0967, 0.1680 and 0.0726 LSB at tt, slow and fast). The samples read 0.1558, 0.1622, 0.1172, 0.1551, 0.1520, 0.1123, 0.1039, 0.1189, 0.1201 and 0.1717 LSB (samples 1 to 10), against 0.106 to 0.217 in the CI run of 22e2e48, after 3 or 4 free runs each. Sample 1 moved from 0.1146 in the run of ba67513 to 0.1558 with the new fine step, and sample 2 from 0.2151 to 0.1622, again by one or two samples' share of a state. Each run took 8.4 to 10.0 CPU minutes, 120.1 in all, on a machine about twice as slow as the one of the CI run of 22e2e48.

## Tried and dropped

- The reference and TDC clock sources as behavioural sources with the same piecewise-linear waveform, which set no breakpoints. On the first 150 ns of the tt injection run of bfa6a62 this took 7% fewer points (6043 against 6502), but it moved the TDC clock edges by up to 3.6 ps and the ring's crossings by up to 10 ps, so it was not used.
- Seven TDC slots a reference period instead of six, which would need 21 or 22 periods instead of 24. At tt the undisturbed ring cycles are the 3rd to the 15th after each reference edge, 13 cycles, and seven clocks at least two cycles apart need 12 cycles plus the phase that they cover. The seven phases of such a period then lie within one cycle less the margins at both ends, so the phases near the stage-1 crossing need periods of six slots, and the plan needs the crossings' place to within about 0.06 cycle before the run, which takes a timing run of its own. The saving would be 2 to 3 periods (8 to 11% of the injection run) less the timing run. It was not built.
- The run's tail after the last slot is 2 ring cycles, and the last TDC word is read 2.4 ns after its clock, as every other word is. Cutting it would save under 0.3%.
