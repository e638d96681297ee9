# Cost of the tuning, vreg, dac, sampler and logic benches

Every one of these benches now prints `cpu_minutes`, the user and system time of the bench and of every ngspice or Icarus process that it ran, from `ilcm.spice.cpu_minutes()`. The tuning and sampler benches stop some of their ring runs earlier, and every figure that they print is unchanged. The vreg, dac and logic benches run as before.

## Cost by bench

Each bench was run once at one corner on the schematic with `/usr/bin/time -v signoff sim signoff/ilcm.toml BENCH --corner C --out build/NAME` while other benches shared the machine (load average 7 to 8 on 8 cores). The runs before the changes are of a67efa8, which only adds the `cpu_minutes` line. The runs after are of 3082ce0 (tuning) and f313027 (sampler). CPU minutes are the bench's own `cpu_minutes`. On this machine one deck's CPU time varies by about a third with the load, so compare the transient points as well.

| Bench | Corner | CPU minutes before | CPU minutes after | Transient points before | Transient points after |
| --- | --- | --- | --- | --- | --- |
| tuning | tt | 15.60 | 15.85 | 68363 | 66569 |
| vreg | tt | 16.93 | unchanged | 75052 | unchanged |
| dac | tt, 2 samples | 0.02 and 0.03 a sample | unchanged | none | none |
| sampler | fast | 2.07 | 1.93 | 35866 | 34208 |
| logic | none | 0.46 | unchanged | none | none |

The dac bench solves four operating points a sample, and the whole command with two samples took 4.4 s. The logic bench builds the logic with Icarus and runs its cocotb cases in about 30 s.

## Tuning bench

Each run of a fine MSB pair counts 24 cycles from 60 ns. It used to stop 26 cycles of 0.9 times the curve's frequency at its band after 60 ns, which ran 3 to 4 cycles past the window. The first run of a pair now stops 25.2 cycles of 0.97 times that frequency after 60 ns, and the second run 25.2 cycles of 0.995 times the first run's frequency after it. The first rising edge after 60 ns comes within one cycle, so the window ends within 25 cycles. A run that ends before its window does is run again to the old stop, and the bench prints a line when that happens.

The stop changes no step before it, because the decks give the largest step and the first step does not depend on the stop. The c63_f063 pair at tt, run by hand with `ngspice -b` to the new stop, wrote the same values at every time point as the deck of the run before the change, up to its end. Apart from the `cpu_minutes` line, the log of the tt run after the change equals the log of the run before it line for line, so every figure is unchanged (f_min_mhz 504.810, f_max_mhz 1113.654, overlap_frac 0.4766, fine_step_pct 0.03484, f_mid_mhz 845.941, alpha 0.7449).

At tt the curve's runs take 26823 points and the pairs 41540 points before the change and 39746 after it, which is 4.3% fewer at the pairs and 2.6% fewer in all. The run at fast after the change (f313027, 21.70 CPU minutes, load average 6 to 8) took 27826 points at the curve and 40777 at the pairs, where the old stops would have given the pairs 42615, and no pair ran again. Its c63_f064 pair, run by hand to the old stop, wrote the same values as the bench's run up to the new stop. The figures at fast are f_min_mhz 435.818, f_max_mhz 1153.464, overlap_frac 0.4765, fine_step_pct 0.04651, f_mid_mhz 838.095 and alpha 0.8906. f_min_mhz and f_max_mhz round to the datasheet's 435.8 and 1153.5 MHz. The table in Cost of the dnl and tuning benches, from an earlier commit, gives 1153.561 MHz at fast and 504.826 MHz at tt, so those differences came before this change. The run at slow after the change (2d6c963, 21.85 CPU minutes) took 39416 points at the pairs, where the old stops would have given 41143, and no pair ran again. Its figures are f_min_mhz 539.600, f_max_mhz 1072.884, overlap_frac 0.4665, fine_step_pct 0.02961, f_mid_mhz 845.781 and alpha 0.6669, and f_min_mhz and f_max_mhz round to the datasheet's 539.6 and 1072.9 MHz. The pairs still cost more than the curve, because each of their six runs starts from its own operating point and simulates 60 ns before its window at the 14.3 ps step. Both are kept, for the reasons given in the section on the tuning bench of Cost of the dnl and tuning benches.

At slow every curve code from (0,0) to (53,64) ran twice, because each first run's vring moved by 181 to 492 uV over its window, above the 100 uV at which a code runs again. After a code runs again, the bench keeps only that code's state, so the next code starts from that state alone rather than from a line through two codes, and it misses by as much again. At tt only (0,0) and (6,64) start that way, and neither ran again. Keeping the code before in the line after a second run would likely save most of the seven extra runs at slow, about 20000 points, but it would move the figures at slow within the 100 uV limit, and it was not tried.

## Sampler bench

The ring run at codes 0,0 counts 24 cycles from 60 ns. It used to stop for a ring as slow as 300 MHz, at 146.7 ns, while the ring runs at 426 MHz at fast. It now stops at 123 ns, which covers a ring of 400 MHz, and runs again to the old stop if the ring was slower. Its points fell from 10274 to 8616. The ring table and the resolve table of the run after the change equal those of the run before it at every time point, and the figures are unchanged (vring_min_v 1.0400, resolve_ns 0.3454).

## vreg bench

The vreg bench costs the most of these benches. Its three runs at the mid code (without a step, with the fine step and with the load step) each simulate 300 ns at a 14 ps step, and the run at the top code 150 ns. The three runs at the mid code are the same for their first 150 ns, but ngspice can't continue one run in three ways, so each of them simulates that time.

A step of 20 ps at the mid code, 59 steps a cycle, was tried (the top code kept 14 ps). It cut the mid code's points from 21437 to 15008 a run, but the bench took 16.79 CPU minutes against 16.93, and the run without a step took 302 s of wall time against 314 s. Each point of that run therefore took about 40% longer, most likely in more Newton iterations a point (these decks print no ngspice statistics), so the CPU time follows the simulated time more than the points. The figures moved (settle_ns 9.330 to 9.433, z_vring_peak_ohm 19.200 to 19.239, offset_mid_mv 5.447 to 5.449), so the change was dropped.
