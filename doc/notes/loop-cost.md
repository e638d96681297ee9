# Loop bench cost

The loop bench took 22.0 to 34.2 CPU minutes in the CI run of 214bf8f, against the architecture's budget of 20 minutes a bench. Its whole deck took 13.2 to 22.5 minutes of that and CAL 4.2 to 8.8.

## What held the time

ngspice's statistics of the whole deck at tt and N = 12 in that run show where the time went. The deck has 4190 equations. Matrix load, which is the evaluation of the 709 transistors, took 881 of the 1153 s of transient, and factor and solve 129 s. The load costs a fixed time an iteration, so the CPU time follows the iterations (262824, from 53196 accepted points, 15988 rejected points and 4.94 iterations a point).

Three causes were found:

- XSPICE cuts trtol from 7 to 1 in every deck that holds an A device (log line "Reducing trtol to 1 for xspice 'A' devices"). An explicit `.options trtol` is overridden, and only the control variable `xtrtol` restores it. The only A devices are the logic's bridges and d_cosim, yet the truncation error limit was seven times tighter than in the search and curve decks. The step then fell to 84 points a ring cycle against the 60 that the step limit allows, and 23% of the points were rejected.
- Every node was saved at every point, because the decks had no `.save`. ngspice grew to 2.2 GB for the whole deck, and saving took about a quarter of the transient time.
- CAL and the loop stepped at 1/60 of an output period, and the search and curve decks at 1/50. The trap rule slows the ring by 0.11% at 1/60 and by 0.17% at 1/50 against a run at 1/400 (free run at coarse 8, fine 40, tt, 600.52 and 600.18 against 601.21 MHz). The loop therefore ran about two fine codes off the zero detuning that the search had found.

Bypass, gear, a looser current tolerance and a looser relative tolerance were tried as well and dropped (table below). The last two saved no more than 4% of the iterations. Bypass moved the output edges by up to 240 ps, and gear damped the ring and moved them by up to 200 ps.

## Fix

The CAL and loop decks set `xtrtol=7`, so they run at ngspice's own trtol as the search and curve decks do. Every deck of the ring benches saves only the vectors that it writes out, plus those that a `stop when` condition reads. CAL and the loop step at 1/50 of an output period, the step of the search and curve decks, so that the ring runs at the same simulated frequency in every deck of the bench. The two short decks that time the injection pulse against the ring, to place the first reference edge, step the same way instead of at 10 ps. At 10 ps they put the pulse 4 ps earlier and the ring 0.13% faster than CAL and the loop then ran it (fast, N = 16), and they cost 38 s there. The tolerances are otherwise the defaults.

## Exploration on a copy of the whole deck

Each run is the whole deck of the CI run at tt and N = 12 (schematic, logic co-simulated), stopped at 150 ns (six reference cycles). The copies were run by hand with `ngspice -b` under `build/`, two at a time on a machine shared with other simulations, so the CPU times compare only roughly. The edge pattern is each output edge's offset from a straight line through the output edges of its reference cycle, and the last column gives the largest difference of that pattern from the reference run over cycles 2 to 6.

| Run | Step limit | Iterations | Accepted | Rejected | Transient | Pattern against reference |
| --- | --- | --- | --- | --- | --- | --- |
| as in CI (trtol 1, all nodes saved) | 1/60 | 37293 | 7561 | 2268 | 160 s | 0.8 ps |
| xtrtol 7 | 1/60 | 23897 | 5566 | 97 | 111 s | 1.2 ps |
| xtrtol 7, `.save` | 1/60 | 23897 | 5566 | 97 | 81 s | 1.2 ps |
| xtrtol 7, `.save`, bypass | 1/60 | 23935 | 5569 | 107 | 74 s | edges off by up to 240 ps |
| xtrtol 7, `.save`, abstol 1e-10 | 1/60 | 23841 | 5566 | 97 | 122 s (machine loaded) | not compared |
| xtrtol 7, gear | 1/60 | 26783 | 5888 | 546 | 109 s | 3.4 ps, edges off by up to 200 ps |
| trtol 1, `.save` | 1/50 | 37701 | 7298 | 2544 | 131 s | 1.5 ps |
| xtrtol 7, `.save` (the bench now) | 1/50 | 21685 | 4716 | 158 | 75 s | 1.7 to 2.6 ps |
| xtrtol 7, `.save`, reltol 2e-3 | 1/50 | 20885 | 4647 | 61 | 73 s | 2.2 to 3.5 ps |
| reference: trtol 1, `.save` | 1/200 | 58257 | 18144 | 23 | 242 s | |

The edge timing is checked in two ways. Within each reference cycle the output edges of the bench's step fall within 1.7 to 2.6 ps of the reference run's pattern, well below the specification's 20 ps of edge deviation. The step's error is almost entirely a slower ring, 2.5 ps an output period at 1/50 against the reference. It is common to the search, curve, CAL and loop decks, so the loop's codes absorb it. On a free-running ring (the CI run's deck at coarse 8 and fine 40, tt) the edges after a straight-line fit agree within 0.2 ps between 1/50 with trtol 7 and 1/400 with trtol 1.

## Bench before and after

Before is the CI run of 214bf8f. After is `signoff sim signoff/ilcm.toml loop --corner CORNER --at ratio=N --out build/sim-loop-CORNERN` on this branch, two benches side by side on a machine that other simulations shared (load 6 to 7 on 8 cores). Both are schematic with the logic co-simulated. The search also changed between the two runs (its fine gain, see the note on the model agreement at tt), which moved the zero-detuning code at tt and N = 12 from fine 0 to fine 38. "After" rows were made with the search's least-squares fine gain and the injection timing decks at 10 ps, except fast at N = 16. "Last" rows were made with the branch as it stands (median fine gain, timing decks at the loop's step).

| Corner, N | Run | Points a ring cycle | Rejected | Iterations a point | ms a point | Search | CAL | Whole deck | Bench in all |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | before | 84.0 | 23.1% | 4.94 | 21.7 | 3.3 min | 5.8 min | 19.2 min | 27.9 min |
| tt, 12 | after | 52.4 | 3.1% | 4.63 | 15.8 | 2.1 min | 2.8 min | 8.7 min | 16.1 min |
| slow, 12 | before | 71.1 | 15.8% | 4.51 | 17.6 | 2.8 min | 5.6 min | 13.2 min | 22.0 min |
| slow, 12 | after | 51.5 | 0.1% | 4.21 | 13.3 | 1.8 min | 2.7 min | 7.3 min | 14.3 min |
| tt, 12 | last | 52.4 | 3.1% | 4.63 | 13.5 | 1.9 min | 1.6 min | 7.5 min | 13.2 min |
| slow, 12 | last | 51.3 | 0.1% | 4.21 | 12.3 | 1.8 min | 1.8 min | 6.7 min | 12.7 min |
| tt, 16 | before | 72.3 | 18.3% | 4.66 | 19.6 | 2.5 min | 7.6 min | 19.9 min | 29.8 min |
| tt, 16 | after | 51.6 | 1.8% | 4.33 | 11.7 | 1.5 min | 2.8 min | 8.5 min | 15.3 min |
| slow, 16 | before | 64.5 | 8.4% | 4.18 | 18.7 | 1.8 min | 4.2 min | 17.0 min | 23.4 min |
| slow, 16 | after | 51.2 | 0.1% | 4.08 | 10.8 | 1.1 min | 1.5 min | 7.8 min | 12.9 min |
| fast, 12 | before | 97.6 | 24.9% | 5.15 | 20.1 | 3.0 min | 8.8 min | 20.7 min | 33.1 min |
| fast, 12 | after | 52.9 | 3.7% | 5.41 | 14.3 | 1.8 min | 2.1 min | 8.0 min | 14.8 min |
| fast, 16 | before | 83.7 | 23.9% | 5.08 | 19.1 | 2.1 min | 7.8 min | 22.5 min | 34.2 min |
| fast, 16 | after, timing decks at 10 ps | 52.1 | 3.5% | 4.92 | 16.1 | 1.5 min | 3.9 min | 11.8 min | 20.2 min |
| fast, 16 | after | 52.1 | 3.5% | 4.92 | 11.1 | 1.6 min | 3.3 min | 8.1 min | 16.2 min |

The two fast N = 16 runs after the change did the same work (the same codes, trim and figures), and differ by 4 CPU minutes because the machine was more loaded during the first (11.1 against 16.1 ms a point). The runs of this note took 12.9 to 20.2 CPU minutes a bench. A CI run, with eight benches side by side, was not made, and the fast corner at N = 16 is the one nearest the budget. The matrix load of the 709 transistors takes most of the time at about 4.1 to 4.9 iterations a point, and no option tried lowered that without moving the edges.

## Figures before and after

| Corner, N | Run | Zero detuning | Trim | Settled offset | locked_cycles | edge_dev_pp_ps | spur_dbc | power_mw | agreement_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | before | 8/0, 593.9 MHz | 33 | -1.6 codes | 10 | 114.4 | -23.4 | 2.524 | 123.8 |
| tt, 12 | after | 8/38, 600.0 MHz | 16 | -6.2 codes | 10 | 23.5 | -42.2 | 2.537 | 9.97 |
| slow, 12 | before | 5/71, 600.1 MHz | 53 | -21.8 codes | 10 | 97.6 | -25.3 | 2.420 | 7.8 |
| slow, 12 | after | 5/71, 599.9 MHz | 52 | +24.2 codes | 10 | 109.3 | -21.6 | 2.435 | 20.7 |
| tt, 12 | last | 8/38, 600.0 MHz | 16 | -6.2 codes | 10 | 23.5 | -42.2 | 2.537 | 9.94 |
| slow, 12 | last | 5/72, 600.2 MHz | 53 | -20.4 codes | 10 | 96.2 | -24.8 | 2.421 | 5.07 |
| tt, 16 | before | 28/16, 800.0 MHz | 14 | -21.5 codes | 10 | 17.9 | -41.4 | 3.300 | 669.7 |
| tt, 16 | after | 28/17, 800.2 MHz | 14 | -24.9 codes | 10 | 35.8 | -36.6 | 3.299 | 9.55 |
| slow, 16 | before | 27/46, 800.1 MHz | 42 | +5.8 codes | 10 | 37.1 | -28.7 | 3.211 | 5.9 |
| slow, 16 | after | 27/46, 800.1 MHz | 42 | -25.5 codes, not settled | 10 | 78.4 | -25.3 | 3.198 | 30.4 |
| fast, 12 | before | 12/44, 600.0 MHz | 1 | -12.1 codes | 10 | 54.5 | -30.8 | 2.686 | 9.9 |
| fast, 12 | after | 12/44, 600.0 MHz | 21 | +9.0 codes | 10 | 61.0 | -26.3 | 2.686 | 10.3 |
| fast, 16 | before | 29/44, 799.5 MHz | 9 | -7.3 codes | 10 | 20.4 | -39.5 | 3.433 | 14.1 |
| fast, 16 | after | 29/47, 800.1 MHz | 10 | +7.0 codes | 10 | 37.0 | -28.6 | 3.443 | 4.9 |

At tt and N = 12 the figures changed because the search now finds the zero-detuning code (the CI run's loop ran from a code 1% below the target). Elsewhere the search found the same code within one, and power is unchanged within 0.5%.

The edge deviation and spur at slow and at tt and N = 16 changed because the tracking loop settles where it does by a margin of a picosecond or two. At slow and N = 16 the deck of this branch differs from the CI run's only in `xtrtol`, `.save` and the step (the same codes, trim, start state and reference edges). With the CI run's step the loop settled 6 codes above zero detuning with bb toggling. With this branch's step bb stayed low for all 52 cycles and the fine code walked down by 38 codes, so cycles 31 to 40 caught the loop still moving (78.4 ps). At slow and N = 12 CAL ended one trim code lower (52 against 53) and the loop settled 24 codes above zero detuning instead of 22 below. At fast and N = 12 the search found the same code and CAL ended at trim 21 instead of 1, with CAL now stepping as the search deck does, and the loop settled 9 codes above zero detuning instead of 12 below. At tt and N = 16 the loop took until cycle 38 to turn (bb low until then, as in the CI run), so the window caught the end of its walk. The note on the model agreement gives the likely reason, a tracking sampler that hardly reads the detuning. The in-cycle edge timing of the two steps agrees within 2.6 ps (table above), so the edge deviation at these corners follows from where the loop stops, which picoseconds decide, rather than from the step's resolution. The slow N = 16 deck of this branch was also run by hand with finer steps, from the same start: at 1/100 with trtol 7 (29 cycles) and at 1/100 with trtol 1 (12 cycles). Both read bb low at every cycle and walked the fine code down by one a cycle, exactly as the bench's run at 1/50 did, while the CI run's step (1/60, trtol 1) turned at cycle 5 and settled. The finer steps therefore side with this branch's outcome at slow and N = 16.
