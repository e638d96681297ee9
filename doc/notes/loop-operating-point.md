# Loop deck stuck in the transient operating point at the slow corner

The loop bench at the slow corner had not finished after 55 CPU minutes. Most of that time was spent before the transient started.

Cause: the output buffer is AC-coupled, so at DC its phase latch (ja, jb) rests at mid supply and clk_int with it (1.13 V in an operating point of the slow deck). The counter's TSPC flops have no DC solution with their clock at mid supply or high. At the slow corner ngspice's direct solution, both gmin steppings and source stepping fail, and ngspice falls back to its transient operating point. On the injection timing deck (no logic) that took 66 CPU seconds. With the co-simulated logic in the deck it had run 9.5 CPU minutes without finishing, in a copy of the slow loop deck stopped at 12 ns. At tt the same operating point still converged by true gmin stepping, in 9.8 s.

The cause was isolated on the slow timing deck, with `tran` stopped at 10 ps so that the loop's initial conditions apply:

| Deck | Operating point | CPU |
| --- | --- | --- |
| as it was | transient operating point | 46.6 s |
| counter removed, its outputs tied low | dynamic gmin stepping | 1.4 s |
| latch held with clk_int high | transient operating point | 29.1 s |
| latch held with clk_int low | dynamic gmin stepping | 2.4 s |

Fix: the loop bench's initial conditions hold the output buffer's latch with clk_int low (ja low, jb high), and the ring starts from the side that gives that state (p1 high, n1 low). The circuits are unchanged. Tolerances and the step limit are unchanged too.

## Cost before and after

All figures are CPU time of one ngspice process on the schematic with the logic co-simulated, ratio 16, trap, at most 1/60 of an output period a step. The 4-cycle runs are bounded copies of the bench's own deck (`build/explore`, not committed), started from the bench's zero-detuning codes.

| Run | Operating point | Points a ring cycle | Rejected | Iterations a point | ms a point | Transient |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 40 cycles, before (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16`) | true gmin stepping, 9.8 s | 72.1 | 17.9% | 4.63 | 15.1 | 11.8 min |
| tt, 4 cycles, before | true gmin stepping, 9.8 s | 72.5 | 17.7% | 4.63 | 12.2 | 67.7 s |
| tt, 4 cycles, after | direct, 0.1 s | 71.9 | 17.5% | 4.62 | 12.0 | 66.3 s |
| slow, 3 cycles, before | transient operating point | not reached after 13 CPU minutes | | | | |
| slow, 4 cycles, after | dynamic gmin stepping, 0.7 s | 64.6 | 8.5% | 4.17 | 11.8 | 58.4 s |

The 40-cycle tt run shared the machine with other simulations, which explains its higher time a point.

## What holds the step now

At tt 44% of the accepted steps sit at the 1/60 limit (20.8 ps) and most of the others lie between 5 and 20 ps, set by the truncation error at ring and phase buffer edges, which occur throughout the output period. Steps below 2 ps occur only at the breakpoints of the reference source (its edges), the logic's clock bridge (10 ns after each reference edge) and the logic's output bridges (10.7 ns). Device evaluation takes three quarters of the transient time. The slow corner now costs slightly less a cycle than tt, so no corner needs the fallback of a behavioural settling run on this account.

Device bypass (`.options bypass=1`) was tried on a bounded 3-cycle copy of the tt deck. It saved 3% of the transient time and moved output edges by up to 29 ps, so it is not used.
