# Loop bench cost, second pass

The loop bench runs seven kinds of deck in a fixed order of dependence. The zero-detuning search comes first. The injection timing deck, the correction curve and CAL on the injection deck follow, and the whole deck's own timing deck, the whole deck for 52 reference cycles and the edge-by-edge model of the step come last. Only the search, the first timing deck, CAL and the whole deck depend on each other. The curve is read by the model step alone, and the whole deck's timing deck needs only the search's code and state.

## Where the time goes

The table gives ngspice's statistics for each deck of the unchanged bench (bfa6a62, schematic) at tt, N = 12 and at fast, N = 16, both run with `signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/NAME` while other simulations loaded the machine to 7 or 8 on 8 cores. The "ngspice minutes" are ngspice's own analysis time. That clock is wall time, not CPU time. The injection timing deck of the tt run, run again on a core shared with a busy loop, reported 21.5 s of analysis for 12.9 s of user CPU time. On a loaded machine the figures that the bench used to print as `cal_cpu_minutes` and `loop_cpu_minutes` therefore overstate the CPU time.

| Deck | tt, 12: accepted points | iterations | ngspice minutes | fast, 16: accepted points | iterations | ngspice minutes |
| --- | --- | --- | --- | --- | --- | --- |
| search (free runs, transient only) | | | 4.52 | | | 4.93 |
| injection timing deck | 584 | 2388 | 0.19 | 773 | 3284 | 0.23 |
| correction curve | 12961 | 53780 | 3.77 | 17245 | 74328 | 4.33 |
| CAL | 10129 | 41886 | 3.55 | 35997 | 154096 | 9.97 |
| whole deck timing deck | 583 | 2643 | 0.27 | 773 | 3732 | 0.41 |
| whole deck | 33216 | 154362 | 15.20 | 43877 | 217163 | 22.09 |
| bench in all (user and system, /usr/bin/time) | | | 27.2 | | | 42.8 |

The whole deck takes more than half of the bench. CAL takes an eighth at tt and N = 12, where it ends at cycle 13, and a quarter at fast and N = 16, where the trim walks from 32 down to 5 and CAL ends at cycle 40. The search and the curve take 10 to 17% each, and the two timing decks and the model step about 2% together.

The whole deck runs at 52.5 points a ring cycle against the 50 that the step limit allows, 3.5% of its points are rejected, and every point takes 4.65 Newton iterations at tt. The cycles (40, then the step and 12 more), the step limit and the method are the bench's own rules, so the only open lever was the cost of a point.

## Trials on the whole deck

Each trial is the whole deck of the baseline run at tt and N = 12, stopped at 150 ns, run by hand with `ngspice -b` in `build/trial`. The edges compared are the rising crossings of clk_out at half the supply.

| Trial | Iterations | Accepted | Rejected | Largest edge move against the deck as it is |
| --- | --- | --- | --- | --- |
| the deck as it is | 21985 | 4736 | 146 | |
| `itl4=30` | 21985 | 4736 | 146 | 0 ps |
| `vntol=1e-4` | 20330 | 4733 | 149 | 1.6 ps |

A larger itl4 changed nothing, so none of the rejected points is a Newton failure. They are all rejected for their truncation error. A looser voltage tolerance saved 7.5% of the iterations but moved edges by 1.6 ps within 150 ns, and it is a looser tolerance, so it was dropped. The earlier note on the loop cost covers bypass, gear, abstol and reltol.

## CAL ends before its deck stops

CAL ends when the logic leaves state 6, but no analog node shows that. The deck stops when the fine code moves or injection turns off, and in TRACK the logic skips two samples before the integrator moves the fine code. The CAL deck therefore runs three reference cycles past the end of CAL (cycles 13 to 16 at tt and N = 12, 40 to 43 at fast and N = 16), 19% and 7% of the deck. The trim outputs stop changing when CAL ends, but a stop on that needs a memory of the last trim. That memory would be either a detector in the deck, whose bridges and node change the matrix and its time points, or a transient paused every cycle and resumed, whose time points are not known to match those of an uninterrupted run. Neither was tried, because either can move the CAL trace, so the three cycles were kept.

## What changed

- The timing decks, CAL and the curve run in two worker processes. The whole deck runs in the bench's own process as soon as CAL and the whole deck's timing deck are done, with the curve still running beside it, so at most two ngspice processes run at once. Each worker counts the CPU time of its own process and its ngspice runs over each call, so the bench prints every part's CPU minutes from user and system time: `search_cpu_minutes`, `timing_cpu_minutes` (both timing decks), `curve_cpu_minutes`, `cal_cpu_minutes`, `loop_cpu_minutes` (the whole deck) and `model_cpu_minutes` (the model step). `cpu_minutes` is the user and system time of the bench and every process that it started.
- The CAL deck no longer saves or writes v(ref_in), v(inj) and v(bb), which nothing read. It saves only the two vectors that its stop conditions watch.

Every deck is the same as before, so every figure is the same. In both runs below the CAL and loop traces, the curve's and the whole deck's tables, and every deck's accepted points and iterations are identical to the unchanged bench's.

## Before and after

Before is the unchanged bench at bfa6a62 and after is this branch at d6ebeda, both schematic with the logic co-simulated, run with the command above while other simulations loaded the machine (load average 7 to 9 on 8 cores). CPU minutes are user plus system time of the whole command from /usr/bin/time. The column "after the search" is the wall time from the end of the search to the start of the whole deck, which is where the workers save time.

| Corner, N | Run | Wall | CPU minutes | After the search | Whole deck wall | Whole deck accepted points, iterations | ms a point |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | before | 28:26 | 27.2 | 7:57 | 15:15 | 33216, 154362 | 27.5 |
| tt, 12 | after | 29:58 | 32.4 | 3:54 | 19:08 | 33216, 154362 | 34.4 |
| fast, 16 | before | 43:04 | 42.8 | 15:07 | 22:14 | 43877, 217163 | 30.2 |
| fast, 16 | after | 43:15 | 48.3 | 13:30 | 22:57 | 43877, 217163 | 31.2 |

Both runs of each corner did the same work, point for point, and the CAL and loop traces and the whole deck's table are identical. The CPU minutes and the whole deck's wall time rose with the load, which was higher during the runs after (34.4 against 27.5 ms a point at tt, and 8 to 9 jobs on 8 cores during the fast run's CAL). Whether two decks of the same bench side by side cost more a point than one was not measured apart from the load. At tt and N = 12 the workers took four minutes off the time after the search, the curve's 3.8 and the whole deck's timing deck. At fast and N = 16 the curve and the whole deck's timing deck took 4.8 minutes of that time before and now run beside CAL, but CAL itself took 13:02 against 10:00 on the busier machine. In that run the curve was also paused for 45 s, while the tt run's whole deck finished, to keep to two ngspice processes at once. The curve is not on the path to the whole deck.

The parts that the bench printed after the change:

| Corner, N | Search | Timing decks | Curve | CAL | Whole deck | Model step | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 6.52 | 0.62 | 4.13 | 3.28 | 17.71 | 0.04 | 32.32 |
| fast, 16 | 6.52 | 0.99 | 5.90 | 11.97 | 22.77 | 0.04 | 48.20 |

The figures are the same before and after at both runs, as the decks are:

| Corner, N | fine_zero | trim | cal_cycles | locked_cycles | edge_dev_pp_ps | spur_dbc | agreement_pct | power_mw |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 37 | 28 | 13 | 10 | 15.46 | -42.32 | 3.50 | 2.549 |
| fast, 16 | 46 | 5 | 40 | 10 | 14.03 | -40.66 | 6.38 | 3.449 |

## What is left

The whole deck is the critical path of the bench and the larger part of its CPU time, and its cost follows from its 52 reference cycles, the step limit of 50 points an output cycle, about 4.6 Newton iterations a point and the evaluation of 709 transistors at each iteration. In the CI run of 22e2e48 the bench printed 7.8 and 11.3 minutes for the whole deck at tt (N = 12 and 16, ngspice's own clock), so a machine 2.6 times slower needs about 20 and 29 minutes for the whole deck alone, whatever runs beside it. The search, CAL and the whole deck depend on each other in turn, so the bench's wall time can't fall below the sum of the three.
