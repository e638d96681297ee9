# Injection strength below 0.85 at the slow corner

The injection bench gave beta = 0.707 at slow and N = 16 (`signoff sim signoff/ilcm.toml injection --corner slow --at ratio=16`, schematic, 6.64 CPU minutes, pulse 282.8 ps, null at 189.6 ps). The correction curve had the same slope of about 0.70 over the whole pulse, and the correction was complete 1 ns after the pulse, so neither the pulse shape nor a later drift of vring set it.

## Cause

The NMOS switch (2 um) never shorted stage 1. While inj was high, p1 and n1 stayed about 0.5 V apart, because the switch barely conducts near the upper node (p1 near 1.0 V with its gate at 1.71 V, ss at 125 °C) against the 10 um ring PMOS. Stage 2 kept amplifying that difference, so the edge ran on through the ring during the pulse and only 70% of a phase error was removed. At tt and fast the switch is stronger against the ring, which is why beta was 0.88 and 0.96 there.

An earlier study with an ideal current into vring found no effect of the switch width. That was true while vring was fed by a current, but with the regulator in place the switch is the limit.

## Attempts

Each attempt reran the curve deck of the slow, N = 16 bench run above with one change to the cells, at that run's codes (coarse 21, fine 80) and start state. These are schematic figures from decks outside signoff. A change that loads the ring moves its frequency away from 800 MHz at these codes, so the sweep can miss the null; the local slope of the curve is given then.

| Attempt | Change | Pulse (ps) | Ring with injection off (MHz) | Result |
| --- | --- | --- | --- | --- |
| 1 | NMOS switch 8 um | 283 | 800 | slope 0.76 near the settled point, null outside the sweep. 0.23 V stays across stage 1 during the pulse. |
| 2 | NMOS switch 16 um, inj driver doubled | 255 | 754 | slope 0.76, null outside the sweep |
| 3 | pulse delay PMOS 2.5 um (narrower pulse) | 276 | 800 | beta 0.690 |
| 4 | pulse delay PMOS 0.84/0.4 um (wider pulse) | 451 | 800 | beta 0.695 |
| 5 | delay inverters three times stronger | none | 800 | inj reached only 0.15 V, no pulse |
| 6 | no cross-coupled pair in stage 1 | 283 | 807 | beta 0.490 |
| 7 | NMOS and PMOS switches 4 um each | 282 | 784 | beta 0.836 |
| 8 | NMOS and PMOS switches 6 um each | 280 | 773 | beta 0.920 |
| 9 | NMOS and PMOS switches 8 um each, inj driver doubled | 252 | 762 | beta 0.948 |

## Fix

The switch is now a transmission gate: an 8 um NMOS driven by inj and an 8 um PMOS driven by a local inverter (inj_n) in the ring cell, with the inj driver in pulsegen doubled. The PMOS conducts near the upper node, where the NMOS is weak. The gate adds about 5% of load on p1 and n1, so the ring runs about 5% slower at a given code (attempt 9). The tuning bench has not been run with it, so its range figures at the slow corner predate the change.

## Results

The injection bench with the transmission gate and the tracking delay of the design note "Sampler flip point against the trim range over the corners" gives these figures (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N`, schematic).

| Corner, N | beta | Pulse (ps) | Null (ps after the pulse start) | zero_shift_codes | CPU minutes |
| --- | --- | --- | --- | --- | --- |
| tt, 16 | 0.873 | 188.1 | 146.6 | 0.041 | 5.49 |
| tt, 12 | 0.970 | 189.7 | 146.8 | 0.716 | 4.83 |
| slow, 16 | 0.964 | 252.7 | 197.4 | 0.429 | 5.37 |
| slow, 12 | 0.983 | 255.5 | 196.4 | 0.324 | 4.65 |
| fast, 16 | 0.953 | 153.4 | 131.0 | 0.011 | 6.96 |
| fast, 12 | 0.979 | 163.7 | 147.1 | 0.415 | 6.00 |

These figures come from the bench's first way of fitting beta, which took the points within 40 ps of the null and forced in the two that bracket it, so a run with three or four points there could read about 0.1 lower than the slope of the whole curve. The bench now sweeps at the free ring's own period and fits only points within 40 ps of the null, at least three on each side, as the design note "Injection curve read on a slipping ring" describes, with its figures at every corner.
