# Cost of the dnl and tuning benches

In the CI run of 214bf8f the dnl bench ran 13 times (tt, slow, fast and ten mismatch samples at tt) at 6 to 12 CPU minutes each on the loaded machine, and the tuning bench kept two ngspice processes busy for 20 to 23 minutes at each corner, about 45 CPU minutes. Both benches were changed to cost much less while they measure the same rows: the dnl bench now takes 2.2 to 3.0 CPU minutes a run and the tuning bench 6.7 to 8.1 CPU minutes a corner, in one ngspice process at a time. Every figure below is from the schematic, run one bench at one corner with `signoff sim signoff/ilcm.toml BENCH --corner C --samples 0 -j 1 --out build/sim-BENCH-C` while other benches shared the machine (load average 6 to 8 on 8 cores, as in CI). CPU minutes are user plus system time of the whole command from /usr/bin/time, so ngspice, Python and signoff are all counted.

## dnl bench

In the CI run at tt, ngspice's statistics show 3.6 CPU minutes in the zero-detuning search (12 free runs of 27 ns through the ring deck's search, about 1130 time points each) and 3.6 minutes in the run with injection on (440 ns, 19611 time points, 4.0 Newton iterations a point, three quarters of the time in device evaluation). That run clocked the TDC every 3.01 ring cycles regardless of the pulses, so 80 of its 100 samples fell in undisturbed cycles, 10 a state, and the phase gaps between samples reached 0.16 LSB.

The bench now works as follows.

- The search guesses band 28 and runs fine code 64 twice. It then steps the fine code from a nominal gain of 0.015% a code, or from the local gain of two runs at least four codes apart, moves up to two bands when the code would leave no room for the offset, and stops within two fine steps of 800 MHz. Before every run after the first it starts the regulator's compensation node at the amplifier's output, which is where it settles, because that node's 37 ns time constant (25 kohm and 1.5 pF) otherwise leaves vring moving for several runs. At slow this cut the second run's movement from 2.4 mV to 0.4 mV over its window. The search takes 3 to 5 free runs.
- The TDC is clocked every second ring cycle, only 3.6 to 14.6 cycles after each reference edge, where no pulse disturbs the ring, so every sample counts. The clocks are placed in cycles of the ring's free-running period at the offset code, which it keeps between pulses, and each sample falls 1/96 of a cycle later than the one before. Sixteen reference periods give 96 samples, 12 a state, so one sample moves a state's DNL by 0.083 LSB. The first pulse comes at 10 ns and the TDC samples from the third reference edge. The run is 372.5 ns.

| Corner | Zero detuning (coarse, fine) | Free runs | dnl_lsb | CI figure | CPU minutes | CI ngspice minutes |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 28, 11 | 4 | 0.202 | 0.174 | 2.22 | 6.99 |
| slow | 27, 40 | 5 | 0.242 | 0.287 | 2.96 | 5.86 |
| fast | 29, 43 | 3 | 0.102 | 0.178 | 2.97 | 5.96 |

The first three fixed-seed mismatch samples at tt ran with `signoff sim signoff/ilcm.toml dnl --corner tt --samples 3 -j 1 --out build/sim-dnl-samples`, which also ran tt without mismatch again (0.202 LSB, 3.32 ngspice minutes). The whole command took 12.1 CPU minutes for its four runs.

| Sample | Zero detuning (coarse, fine) | Free runs | dnl_lsb | CI figure | ngspice CPU minutes | CI ngspice minutes |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 24, 47 | 6 | 0.267 | 0.292 | 2.94 | 11.99 |
| 2 | 27, 45 | 5 | 0.193 | 0.181 | 2.14 | 11.73 |
| 3 | 25, 62 | 6 | 0.196 | 0.295 | 3.03 | 12.38 |

### Resolution and why the figures move

Each boundary between states lies between two samples of different words, so a state's width is known only within the span that its four bracketing samples allow. With even steps of 1/96 cycle that span is about 0.2 LSB wide, so a figure is good to about 0.1 LSB either way, a third of the limit. The CI run's spans were wider still. At tt the widest states are 1010 and 0101 in both runs. The CI run bounds 1010 to +0.056 to +0.291 LSB and this run to +0.105 to +0.299, and at fast the CI run bounds it to +0.060 to +0.281 and this run to +0.001 to +0.204. At slow the CI run bounds 1010 to +0.144 to +0.430 and this run to +0.165 to +0.319, and in sample 3 the CI run bounds it to +0.146 to +0.445 and this run to +0.101 to +0.284. The spans overlap, so the figures differ by where the samples fell and not by a change in the TDC. An earlier version of this bench, with the clocks placed in cycles of the reference period and one reference period less before sampling, read 0.228 LSB at fast (span +0.118 to +0.288) and 0.285 at slow, again within the spans. A figure good to a few hundredths of an LSB needs about four times the samples, or a second run whose samples are placed inside the spans that a first run finds. Neither was built.

### Clocks one ring cycle apart

Clocking the TDC every ring cycle (154 samples in 14 periods, 19 a state) read 0.188 LSB at tt, but at slow the run failed with a broken arc. At two boundaries, both of the second flop, the first clock after a pulse, which follows 6 ns without a clock, resolved the boundary up to 0.06 LSB earlier than the clocks that follow it 1.26 ns apart. Those clocks leave the flops 0.43 ns to reset, and the reset devices are minimum size. The TDC in use is clocked once a reference period, so the first clock is the one that behaves as in use. With clocks two cycles apart the flops reset for 1.68 ns, as in the CI bench, and no state breaks its arc at any corner.

## tuning bench

In the CI run each corner ran 13 transients of 134 ns at a fixed 14.3 ps step (about 9400 time points each), counting 24 cycles from 60 ns, and then 425 operating points at the DAC bench's tight tolerances (reltol 1e-7), about 4 minutes. Every operating point fell back on gmin stepping because of the ring's latched nodes. Without the ring the same sweeps converge directly and take a twentieth of the time.

The bench now works as follows, with one ngspice process at a time.

- The DC currents come from sweeps of one held voltage, which sets the DAC output, its dump and the replica through zero-volt sources that read each branch. The base, each bit alone and every bit are swept on a deck without the ring, and the regulator's own current is swept on a second deck with the ring as its load. The tolerances and the 25 held voltages are those of the CI bench. Both decks take about 20 s.
- A 40 ns run at code (0,0) from the operating point settles the regulator. Each of the eight curve codes then starts from the regulator state (vring, the amplifier output and the pass gate) extrapolated along the curve from the two runs before it, with the compensation node at the amplifier's output and the replica node left to the operating point. It counts 16 cycles from 15 ns and stops 18 cycles of 0.97 times the last code's frequency later. The first code runs again while vring moves by more than 0.1 mV over its window. The step stays at 14.3 ps. Sixteen cycles read a curve code's frequency far better than the fit's residual of 0.05 to 0.14%.
- Both sides of each fine MSB transition run as in the CI bench: from their own operating point, counting 24 cycles from 60 ns, so that the regulator's start-up moves both runs of a pair alike and their difference stays. Four ways of starting a pair from a carried state were tried (a shared state, a state on the extrapolated line at each code, and the replica node held at each code's level from the DC solution or from the nearest curve run). Each read some pairs wrong by up to a fine step (the c63 pair at tt read 0.029%, 0.020% and -0.009% against the model's 0.011%, and the c32 pair at fast 0.062% and -0.001% against 0.019%), because the amplifier multiplies any microvolts by which the start misses either code's own level into millivolts on the compensation node. A pair from the operating point with only 20 ns before its window read 0.030% against 0.045% at c0 and fast, where vring still fell by 7.7 mV over the window.

| Corner | f_min_mhz | f_max_mhz | overlap_frac | fine_step_pct | f_mid_mhz | alpha | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 504.826 | 1113.741 | 0.4766 | 0.03482 | 845.935 | 0.7450 | 6.70 |
| slow | 539.613 | 1072.949 | 0.4665 | 0.02960 | 845.777 | 0.6669 | 8.05 |
| fast | 435.818 | 1153.561 | 0.4765 | 0.04650 | 838.092 | 0.8908 | 7.81 |
| CI tt | 499.607 | 1111.229 | 0.4765 | 0.03580 | 844.292 | 0.7499 | |
| CI slow | 534.795 | 1070.901 | 0.4662 | 0.03034 | 843.985 | 0.6719 | |
| CI fast | 427.288 | 1151.083 | 0.4762 | 0.04888 | 837.329 | 0.8983 | |

The transients at the fine MSB transitions, which check the model's step, read as follows (msb_step_sim_pct against msb_step_model_pct, in %). The transient steps equal the CI run's, since those runs are the same, and the model's steps move with the settled regulator offset.

| Corner | Band 0 | Band 32 | Band 63 | CI band 0 | CI band 32 | CI band 63 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.03508, 0.03374 | 0.01621, 0.01632 | 0.01025, 0.01071 | 0.03508, 0.03465 | 0.01621, 0.01640 | 0.01025, 0.01064 |
| slow | 0.02783, 0.02860 | 0.01365, 0.01429 | 0.00231, 0.00524 | 0.02783, 0.02929 | 0.01365, 0.01437 | 0.00231, 0.00522 |
| fast | 0.04967, 0.04485 | 0.01936, 0.01939 | 0.01215, 0.01246 | 0.04967, 0.04706 | 0.01936, 0.01950 | 0.01215, 0.01232 |

The tuning runs shared the machine with each other and with other benches. A corner takes about 380 ns of simulated time at the curve codes, 590 ns at the pairs and about 30 s in the DC decks. The same tt transients in an earlier run, which differed only in a printed check, took 5.91 CPU minutes, so the load alone moves a figure by about a tenth. The pairs, run as in the CI bench, now cost more than the curve, and they keep the bench above the aim of about 6 CPU minutes.

### Why the figures move

The CI run read every curve code while vring was still rising. At (0,0) and tt vring rose by 1.6 mV over the window and was still rising by 0.1 mV every 5 ns at 130 ns. Now vring moves by less than 0.1 mV over most windows. Code (0,0) reads 505.1 MHz at a vring of 1.0580 V at tt, against 499.2 MHz at 1.0552 V in the CI run. Both points lie on the same curve of frequency against vring (2.1 GHz/V there), so the ring is the same and the difference is the regulator's offset, which the CI run read before it had settled. f_min therefore rises by 0.9 to 2.0%, most at fast, where the CI run read vring at (0,0) 3.5 mV below the level that this run holds. f_max and f_mid rise by 0.1 to 0.2%, overlap_frac stays within 0.001, alpha falls by under 1%, and fine_step_pct falls by 2 to 5%, because the settled supply puts code (0,0) where the frequency rises less steeply in relative terms. The CI figures were biased low at the bottom of the range, on the optimistic side of range_low.

## Not changed

The ring deck's free runs (benches/ringdeck.py), which the injection and loop benches use, still start the compensation node from where the last run ended, and successive runs at one code there still differ by up to 1.5% on the first code. Starting that node at the amplifier's output, as the dnl bench now does before each of its runs, would shorten their searches too.

## model bench

In the CI run of 9151be1 the model bench took about 13 minutes at each corner, all in one ngspice process at a time. In the fault phase signoff runs it again at every corner under the bias-core fault, two corners side by side, so it set most of that phase's 27 minutes. At tt its decks took 790 s of wall time (from the times of each deck and its log), of which the injection sweeps (curve_n16 110 s, curve_n12 67 s, probe_n16 58 s, probe_n12 30 s), the free runs of the zero-detuning search (117 s), the kick transients (isf_n12 99 s, isf_n16 93 s) and the bias settling run (40 s) took three quarters. The logic runs against the model took 12 s.

The bench now queues its decks as tasks on two worker threads, each of which starts one ngspice process at a time (`WORKERS` in `benches/model.py`, `ilcm/tasks.py`). Every task prints into its own buffer, and the bench prints the buffers in the order of the sequential bench, so the log reads as before apart from the `cpu` progress lines. Note that a task's lines appear only when it and every task printed ahead of it have finished, so the log grows in bursts. The tasks are the held-vring tuning of each ratio, the kick transient of each ratio, the band map, each ratio's operating point and injection sweeps, each ratio's device noise, its supply noise and output path, the reference path, the bias settling and the runs at the ends of the range. Each task waits only for tasks queued ahead of it, and the workers take tasks in queue order, so the queue can't deadlock. The second ratio's tuning starts from the first ratio's ring runs and both ratios take the first ratio's band map, as before, so every deck is the one that the sequential bench ran. The longest chain is the tuning of both ratios, the kick transient at N = 16 and its injection sweeps, which ended 300 s into the run at tt, while the other worker ran the rest until 323 s. `cpu_minutes` still counts the ngspice processes of both workers, because the bench reads the CPU time of all its finished child processes.

Two decks were cut where their reading does not change.

- The kick transient stopped 12 ring cycles after the start of the last kick's cycle, while that kick's shift needs only the five crossings that follow it. It now stops 7 cycles after that start, which saves 5 of 162 cycles. The steps before the stop are the same, and the shifts from the CI run's tables cut at 157 cycles equal those from the whole tables at tt for both ratios.
- The bias settling ran 24 us to cover the largest bias_time (255 units, 20.4 us), while the current settles within 4.4 to 5.9 us. It now runs 14 us and reads the final value over the last 2 us, and runs the 24 us deck only when the current settled less than 6 us before the end. In the CI runs of 9151be1 (three corners, and the bias-core fault at three corners) the settling read from the tables cut at 14 us equals that of the whole tables to the 5 ns step.

Every figure below is from the schematic, run with `/usr/bin/time -v signoff sim signoff/ilcm.toml model --corner C --out DIR` while other benches shared the machine (load average 5 to 15 on 8 cores). CPU minutes are the bench's own cpu_minutes.

| Corner, version | Wall time | CPU minutes | lock_time_us | rj_ps | beta_n12 | beta_n16 |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 4237dc3 (sequential) | 12:26 | 12.34 | 14.4590 | 7.0227 | 0.9125 | 0.9124 |
| tt, two workers | 5:34 | 10.73 | 14.4590 | 7.0227 | 0.9125 | 0.9124 |
| tt, CI run of 9151be1 | | 12.35 | 14.459 | 7.0227 | 0.9125 | 0.9124 |
| slow, two workers | 6:58 | 13.48 | 14.3590 | 5.3303 | 0.9946 | 0.9823 |
| slow, CI run of 9151be1 | | 13.19 | 14.359 | 5.3303 | 0.9946 | 0.9823 |
| fast, two workers | 6:39 | 12.47 | 12.9390 | 9.0331 | 0.9557 | 0.9526 |
| fast, CI run of 9151be1 | | 15.73 | 12.939 | 9.0331 | 0.9557 | 0.9526 |

Apart from the `cpu` lines, the logs of the runs with two workers equal line for line the log of the sequential run at tt and the CI run's logs at slow and fast, so every deck and figure is unchanged. At slow the decks of N = 12 take the longer chain, because its search runs eight free runs and its injection sweep collapses its step once and runs again, as in the CI run, and the two workers finish within a second of each other. The wall time now follows that chain rather than the sum of all decks. The shorter settling run and kick transients save about 15 s of CPU time at tt (the settling run took 21 s in the sequential run and 11 s now), and the rest of the difference in CPU minutes comes from the machine's load, under which one deck's transient time varies by a third (probe_n12 at tt took 28.6 s in the CI run, 44.2 s in the sequential run and 32.5 s now). With two corners side by side, as in CI's fault phase, the bench keeps four ngspice processes busy instead of two.
