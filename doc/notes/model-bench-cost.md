# Cost of the model bench

The model bench spends almost all of its time in ngspice, and most of that in decks whose length the jitter and frequency rules fix: the two kick transients (200 steps a cycle over 157 cycles), the probe and sweep of each ratio's injection curve, and the free runs of the zero-detuning search. In the run of bfa6a62 at tt below, the decks took 1601 s of wall time on two workers, of which the kick transients took 417 s, the sweeps 356 s, the free runs 281 s, the probes 174 s, the held-ring tuning runs 108 s and the reference path 89 s. The bench now does the same measurements with fewer and shorter runs, as follows.

- The zero-detuning search reads each code on the way once and steps from the local gain of the last two readings at least 4 fine codes apart (codes in other bands counted at 80 fine codes a band), or from the nominal gain when there are none or their slope lies more than a factor of 2.5 from it. The first code still runs twice, because the first run starts the regulator from a rough guess, and a code still runs again while vring moves by more than 3 mV over the window. A code within 0.1% of the target is kept only from a run that followed one within 3%, so the code that the probe starts from is read as before. The search stops after 9 runs. At tt this takes 8 free runs in place of 10, and at slow 10 in place of 13 (table below).
- The ring, reference and bias settling decks save only the vectors that they write. The steps and the written tables are unchanged (the kick transients and the reference transient of the runs of bfa6a62 and 78ad9ce at tt are equal byte for byte).
- A held-ring run reads its frequency from the third period of its guess to the end of 11 periods, in place of the fifth to the end of 16. The held ring's period is steady to 0.005% from its second cycle (1666.25 to 1666.27 ps in the run at 1.1028 V, tt), and a ring 30% slower than its guess still gives the six rises needed. The two first guesses at 1.0 and 1.3 V, which run far from the target, keep 16 periods.
- The reference edge of the reference path's transient comes at 0.5 ns in place of 2 ns. The path rests at its operating point until the edge (no node moves by more than 2e-14 V before it), so 750 fixed 2 ps steps were idle.
- The first ratio's device noise is queued right after the band map, which waits for the same kick transient, so a worker that is free while the map runs can take it.

## Results

Every figure is from the schematic, run with `/usr/bin/time -v signoff sim signoff/ilcm.toml model --corner C --out build/NAME` while other benches shared the machine (load average 7 to 9 on 8 cores). CPU minutes are the bench's own cpu_minutes. Time points are the rows that ngspice wrote in every transient of the bench.

| Corner, commit | Wall time | CPU minutes | Time points | Free runs | Injection decks, ms a point |
| --- | --- | --- | --- | --- | --- |
| tt, bfa6a62 (before) | 14:15 | 24.84 | 130620 | 10 | 17.3 |
| tt, 78ad9ce (search, saved vectors, queue) | 12:25 | 23.86 | 128211 | 8 | 16.6 |
| tt, 0aea999 (after) | 14:07 | 26.56 | 123463 | 8 | 18.3 |
| slow, bfa6a62 (before) | 13:43 | 25.23 | 132130 | 13 | 15.4 |
| slow, 0aea999 (after) | 15:30 | 28.10 | 124334 | 10 | 19.8 |

The CPU minutes of the runs after are higher than those before, because the machine ran slower while they ran. The last column, ngspice's own transient time over the free-run, timing, probe and sweep decks divided by their points, rose by 6% at tt and 28% at slow, and the kick transients, which write 63329 to 63331 points in every run, took 417 s of wall time at tt before, 316 s in the run of 78ad9ce and 432 s after. Compare the runs by their time points, which the load does not move. The bench writes 5.5% fewer points at tt and 5.9% fewer at slow. The free runs fall from 13450 to 11054 points at tt and from 16821 to 13290 at slow, the held-ring runs from 16080 to 12080 and from 14472 to 10972, and the reference transient from 2514 to 1764. The kick transients, probes and sweeps keep their points. A held-ring point took about 7 ms of wall time against 17 ms for an injection-deck point, because the held ring has neither the regulator nor the reference path, so the points saved there weigh less than those of the free runs.

The saved vectors were timed apart on the kick transient of N = 12 at tt from the run of 0aea999, run whole with and without its `.save` line side by side: 172.1 s of user time against 178.8 s, with equal tables, so they save about 4% of each kick transient.

From the points saved and the cost of a point in the same runs, the changes save about 1.5 CPU minutes a corner on this machine, 6 to 7% of the bench. This is an estimate, and the machine's load moved the measured CPU minutes by more.

Every figure that the bench prints reads as follows in the runs before (bfa6a62) and after (0aea999).

| Figure | tt before | tt after | slow before | slow after |
| --- | --- | --- | --- | --- |
| rj_ring_n12_ps | 2.2744 | 2.2487 | 2.2753 | 2.2725 |
| rj_supply_n12_ps | 6.9461 | 6.7891 | 4.2616 | 4.2555 |
| rj_reference_n12_ps | 0.5776 | 0.5888 | 0.6486 | 0.6495 |
| rj_outbuf_n12_ps | 0.1446 | 0.1446 | 0.1560 | 0.1560 |
| rj_ring_free_n12_ps | 255.6710 | 256.0122 | 274.4981 | 274.2650 |
| fine_gain_n12_pct | 0.02280 | 0.02280 | 0.01550 | 0.01550 |
| ring_gain_n12_mhz_per_v | 2139.79 | 2139.75 | 1607.12 | 1607.20 |
| tracking_loop_gain_n12 | 0.11004 | 0.11260 | 0.11583 | 0.11600 |
| rj_n12_ps | 7.3349 | 7.1791 | 4.8792 | 4.8727 |
| beta_n12 | 0.8268 | 0.8500 | 0.9583 | 0.9600 |
| rj_ring_n16_ps | 1.6725 | 1.6700 | 1.7356 | 1.7508 |
| rj_supply_n16_ps | 6.6418 | 6.6115 | 5.0305 | 5.1060 |
| rj_reference_n16_ps | 0.6322 | 0.6354 | 0.6598 | 0.6488 |
| rj_outbuf_n16_ps | 0.0941 | 0.0941 | 0.1142 | 0.1142 |
| rj_ring_free_n16_ps | 213.9481 | 214.2428 | 227.0915 | 227.0914 |
| fine_gain_n16_pct | 0.01688 | 0.01688 | 0.01385 | 0.01385 |
| ring_gain_n16_mhz_per_v | 2167.99 | 2167.97 | 1605.03 | 1605.01 |
| tracking_loop_gain_n16 | 0.09235 | 0.09277 | 0.09734 | 0.09590 |
| rj_n16_ps | 6.8797 | 6.8501 | 5.3646 | 5.4390 |
| beta_n16 | 0.9435 | 0.9492 | 0.9828 | 0.9630 |
| beta_used | 0.8268 | 0.8500 | 0.9583 | 0.9600 |
| rj_ps | 7.3349 | 7.1791 | 5.3646 | 5.4390 |
| bias_settle_us | 5.1050 | 5.1050 | 5.8350 | 5.8350 |
| bias_time_n12 | 64 | 64 | 73 | 73 |
| lock_time_n12_us | 12.5190 | 13.0990 | 14.5990 | 14.5990 |
| bias_time_n13 | 64 | 64 | 73 | 73 |
| lock_time_n13_us | 14.4590 | 13.7590 | 14.1590 | 14.1590 |
| bias_time_n14 | 64 | 64 | 73 | 73 |
| lock_time_n14_us | 13.8390 | 13.8390 | 14.3190 | 14.3190 |
| bias_time_n15 | 64 | 64 | 73 | 73 |
| lock_time_n15_us | 14.4590 | 14.4590 | 13.9590 | 14.5990 |
| bias_time_n16 | 64 | 64 | 73 | 73 |
| lock_time_n16_us | 13.6190 | 13.6190 | 14.3590 | 14.3590 |
| unlocked_ratios | 0 | 0 | 0 | 0 |
| lock_time_us | 14.4590 | 14.4590 | 14.5990 | 14.5990 |
| cpu_minutes | 24.837 | 26.561 | 25.229 | 28.099 |

## Why the figures move

Every code that the search keeps lies within its 0.1% of the target, before and after, but the new steps land on other codes, and each injection curve is taken at its own code. The codes and the drift that the injection holds there read as follows (the probe sets the sweep's reference period from that drift).

| Corner, ratio | Code before | Code after | Held drift before | Held drift after | beta before | beta after |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 8/38, 600.215 MHz | 8/34, 599.494 MHz | -22.5 ps | -0.1 ps | 0.8268 | 0.8500 |
| tt, 16 | 27/79, 799.817 MHz | 27/81, 800.113 MHz | -9.4 ps | -15.6 ps | 0.9435 | 0.9492 |
| slow, 12 | 5/67, 599.823 MHz | 5/73, 600.490 MHz | +4.9 ps | -23.8 ps | 0.9583 | 0.9600 |
| slow, 16 | 27/42, 799.825 MHz | 27/46, 800.367 MHz | -3.4 ps | -16.6 ps | 0.9828 | 0.9630 |

Neither set of figures is the truer one. beta differs by up to 2.8% between two codes inside the tolerance in these runs, and the held drift does not order it, so a single run gives beta to about that. The cause of the spread was not traced. A higher beta widens the injection's high-pass, so rj follows it: at tt the supply's share at N = 12 falls from 6.946 to 6.789 ps and rj_ps from 7.335 to 7.179 ps, and at slow beta_n16 falls by 2%, rj_n16_ps rises from 5.365 to 5.439 ps and rj_ps with it. The reference path's share moves with beta only. Its edge noise, node by node, is the same in the runs of 78ad9ce and 0aea999.

The shorter held-ring runs read the held frequencies within 25 ppm of the longer ones (801.42 against 801.44 MHz at 1.1959 V, tt). That moved the tuned vring of N = 16 by 10 uV and the kick transients' step, which is a 200th of the read period, by up to 25 ppm. rj_ring_free then moved by 0.13% at tt, which is how finely the kick transients resolve the sensitivity, and ring_gain by at most 0.005%. At tt the noise a reference cycle of the lock runs rose from 10.017 to 10.018 ps rms, and with the same seed that moved the lock time at N = 12 by 29 reference cycles, from 12.519 to 13.099 us. lock_time_n15 at slow moved from 13.959 to 14.599 us with the curve of N = 16. lock_time_us stayed at 14.459 us at tt and 14.599 us at slow.

At fast the bench of 0aea999 ran only in the CI run of 9d2324c (fresh clone, schematic, model figures). There rj_ps reads 9.61 ps against 9.98 ps in the CI run of 22e2e48, beta_n12 0.887 against 0.845, and lock_time_us 13.659 us as before. The search there also ended at another code inside its tolerance, so the same spread of beta between such codes moves rj at fast, and the row keeps little margin either way.

## Planted bias fault

The bench of 0aea999 still catches the planted fault tests/faults/circuit_bias_core_area.patch. Applied with `patch -p1` to a detached copy of the worktree at 0aea999 and run there with `signoff sim signoff/ilcm.toml model --corner tt --out build/fault-tt` (schematic), it reads rj_ps 22.74 ps (rj_n12_ps 22.74 and rj_n16_ps 21.65, the supply's share 22.62 and 21.57 ps) and lock_time_us 26.10 us, so random_jitter fails, as does lock_time. The tracking loop's gain falls to 0.040 and 0.032 a cycle. The search took 8 free runs, and the run took 24.66 CPU minutes and 12:41 of wall time. An earlier run of this fault at tt, recorded in the model bench's guide, read 22.55 ps and 26.86 us.

## Tried and dropped

- Starting the first free run from a predicted regulator state. In copies of the first free run at tt (coarse 7, fine 0, run of bfa6a62), vring started at the replica voltage plus the band map's 11.4 mV offset read 577.4 MHz against the settled 581.4 MHz, and vring started at the replica voltage read 613.7 MHz, because the operating point's amplifier and pass gate, solved with the ring held, lie far from their free-running levels (1.531 and 1.025 V against 1.416 and 0.911 V). Only the settled amplifier and gate gave a close first reading (584.0 MHz), and those are known only after a settled run. The first code therefore still runs twice.
- Stepping from the held ring's frequency at the vring that a moving run ended at. Worked out from the logged runs and not run, it would save the second run of the first code at tt, but at slow the first run ended 16 mV above where that code settles two runs later, and the step would have gone the wrong way.
- The KLU solver on the kick transient. Over the first 30 ns, device evaluation took 70% of the transient time, and KLU moved the written table without a clear gain (17.8 s against 16.2 s with the default solver, run side by side).

The kick transients (KICKS = 24, 200 steps a cycle), the probe of eight edges and the sweep of three settling edges and eleven moves were not shortened, because each is at the length that its reading needs.

## Memory of the device-noise deck

The device-noise deck runs 32 noise analyses in one ngspice, one for each bias point of the ring's cycle. Each analysis adds two plots, and the deck kept all 64 to its end. Run alone with `/usr/bin/time -v ngspice -b` on the deck of a model bench at tt (N = 12, e144706 with the extracted ring), it reached 4.39 GB and took 15.5 s. With every point's plots destroyed once written, and the spectra read from plot noise1 each time, it holds 0.52 GB, takes 9.2 s, and its 32 tables are the same byte for byte (compared at points 0, 1, 5, 17 and 31). With 4.4 GB each, three model benches at once would have taken more than half of the machine's 23 GB while the loop benches ran.

A first try added the destroy but kept reading plot noise(2k+1): after the destroy those names no longer held point k's spectra, and the tables from point 1 on differed. Reading plot noise1 mended it.

## Three workers

In the CI run of 61b496a the planted bias fault's three model benches ran alone on the machine for 642 s, each on two workers, so five of the eight cores stood idle while its two injection curves ran one after the other. The bench now queues its decks on three workers, and the two curves run side by side. At tt (`signoff sim signoff/ilcm.toml model --corner tt`, extracted ring, with two loop and injection benches and five diagnostic decks on the machine) it printed every figure as in that CI run, rj_ps 6.7442 ps and lock_time_us 15.059 us among them, in 8.3 minutes of wall time and 15.81 CPU minutes. In the specification check, where the runs already fill the cores, a third worker changes only which deck waits.
