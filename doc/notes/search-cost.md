# Cost of the zero-detuning search and the injection bench

The search described here was taken out again after the CI run of 9d2324c, because at fast and N = 12 it ended one fine code higher, where the loop bench missed model_agreement (Faster ring-deck search moved the loop at fast, N = 12). The ring decks run the earlier search, and this note records the change and its runs.

The injection and loop benches both find the free-running zero-detuning code with the search of the ring decks (`Ring.zero_detuning` in `benches/ringdeck.py`), at three corners and two ratios, so CI runs it twelve times. Each free run is a 38 ns transient of about 1240 points. At N = 12 the search took 15 to 17 runs and now takes 9 or 10. At N = 16 it took 10 or 11 and now takes 9 or 10. It ends on a code whose own run is as well settled as a second run of that code.

## Where the runs went

Before this change every run started from the state in which the last run ended, whatever code that was. The regulator's compensation node and pass gate then had to travel to the new code's state, so a code was run again after any jump of more than 3% and while vring moved by more than 3 mV. The band search began with bands 16 and 48 and, at N = 12, also visited band 0, where vring had to fall over 200 mV and took three or four runs. At tt and N = 12 the search ran band 16 twice, band 48 twice, band 0 three times, band 10 twice, band 8 twice, band 7 and three fine codes, the last of them twice, 16 runs in all.

Those extra runs did not make every reading settled. A first run after a jump of less than 3% was kept even when it started several millivolts off its own state. At slow and N = 12 the old search read band 5 at fine code 64 as 600.400 MHz in one run after band 6, and fine code 61 of the same band as 597.865 MHz, a slope of 845 kHz a code against the band's 125 kHz. Its fine search then alternated between codes 68 and 69 until its step count ran out, and stopped on code 68, although its own readings put code 69 nearer the target (599.824 MHz against 600.158 MHz).

## How the search works now

- Every run starts from the state that the settled runs so far point to at its code. The code's frequency is read off the line through the nearest runs (runs of its own band when there are two, else runs in order of 80 times the band plus the fine code). Each carried net (vring, idac, the amplifier, the pass gate) is read off the line through the runs nearest that frequency, because every one of them follows vring and so the frequency. The compensation node starts at the amplifier's output. Before the first run there is no history, and the first run starts from the fixed guess as before.
- A run is not settled when it is the first of the search, when it reads more than 3% off the frequency that its start was predicted for, when vring moves by more than 3 mV over the window, or when vring, the amplifier or the gate ends more than a limit away from its start. An unsettled run is run again from where it ended, at most four times, and a code that is still not settled then stops the bench. Before, the fifth run was used whatever it read.
- Bands 16 and 48 are run first. The next band is the one that the line through the two band runs nearest the target in frequency points to, kept inside the bracket that the runs so far give, until two neighbouring bands bracket the target. Runs that only steer this search may end up to 20 mV from their start. The two bands that bracket the target must end within 2 mV, and are run again from their own end if they did not, before their frequencies are compared.
- The fine search within the band is unchanged, with the 2 mV limit on each of its runs. The final code is run again from its own end only when its run ended more than 0.5 mV from its start, which is about what a second run of the same code ends from. It is moved once more if that second reading differs by more than two fine steps, as before.
- In the injection bench, a fine code that `free_running_code` moves to is also held to the 0.5 mV limit.

In the runs below, every code of the fine search ended 0.0 to 0.5 mV from its predicted start, so no final code needed a second run, and the two bands next to the target ended 0.0 to 1.0 mV from theirs. Of the first band that the line pointed to after bands 16 and 48, which lay one or two bands from the target, the run ended 3.8 to 16 mV from its start.

## Runs per search

Each search was run alone with a script under `build/` that calls `Ring.zero_detuning` in the environment that `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N` gives the bench (the same header and netlist, schematic), with the ring deck of commit bfa6a62 (before) and of 77d33a3 (after). At tt and N = 12 both searches are also the first part of the injection bench runs given further down.

| Corner, N | Runs before | Code before | MHz before | Runs after | Code after | MHz after |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 16 | 8, 37 | 600.036 | 9 | 8, 37 | 600.038 |
| slow, 12 | 17 | 5, 68 | 599.824 | 10 | 5, 69 | 600.007 |
| fast, 12 | 15 | 12, 43 | 599.911 | 9 | 12, 44 | 600.087 |
| tt, 16 | 10 | 27, 80 | 799.956 | 9 | 27, 80 | 799.955 |
| slow, 16 | 11 | 27, 44 | 800.094 | 10 | 27, 43 | 799.959 |
| fast, 16 | 11 | 29, 46 | 799.980 | 9 | 29, 46 | 799.979 |

The old search spent its extra runs at N = 12, where the target lies below band 16, so it read band 0 next and vring took three or four runs to fall there. At N = 16 its line through bands 16 and 48 pointed at a band next to the target band, so it had few runs to lose.

Three searches found another code. At slow and N = 12 the old readings were not settled, as described above. At slow and N = 16 the old search stopped on fine code 44 of band 27 after a first run that started from code 37 and read 800.035 MHz. Its second run of that code read 800.094 MHz, less than two steps away, so it kept code 44, although on that reading code 43 lies nearer. The new search read code 44 at 800.094 MHz in its first run, the same as the old second run, and moved on to code 43 (799.959 MHz). At fast and N = 12 the target lies almost midway between fine codes 43 and 44 of band 12 (187.7 kHz a code). The old search read code 43 at 89 kHz below the target and the new one read code 44 at 87 kHz above it, so code 43 would read about 101 kHz below on the new runs. The two codes differ there by the 12 kHz by which a code's reading depends on the state that its run started from. On the runs of the new search the code found is the nearest to the target on the band's fine gain at every corner, and its run ended 0.0 mV from its start.

## Injection bench

The bench was profiled at tt and at fast, both with N = 12, from ngspice's statistics. The table gives accepted points, which do not depend on the load of the shared machine as CPU seconds do, and the runs in parentheses. The old search ran its final code twice under one name, so the second run's points are taken as equal to the first's.

| Part | tt before | tt after | fast before | fast after |
| --- | --- | --- | --- | --- |
| search and free-running code | 19865 (16) | 11194 (9) | 18994 (15) | 11438 (9) |
| timing deck | 600 | 600 | 609 | 611 |
| probe | 13975 (2) | 13972 (2) | 14127 (2) | 7053 (1) |
| correction curve | 13416 | 13415 | 13613 | 13604 |
| trim readings (coarse, then inside the bracket) | 17623 (2) | 17623 (2) | 17895 (2) | 17932 (2) |
| whole bench | 65479 | 56804 | 65238 | 50638 |

The probe, the curve and the trim decks each stop within a nanosecond of what their last reading needs. The trim codes inside the bracket are all read in one run, because bb is read one reference cycle after each change, so a bisection would need one run, with its five settling cycles, for each of its three readings. That is 21 reference cycles against the 13 of the run that reads all seven codes, and it could not tell a bracket in which bb changes more than once (fast, N = 12) from one with a single flip. The probe ran twice at tt and N = 12, because the means of its last two pairs of pulses differed by 2.0 ps in the first run, with the regulator still following the injected load. Its second run read the free ring 0.5 kHz away from the first, so the rerun changes the curve's period by a negligible amount, but it is kept as the check that the injected ring holds still.

`cpu_minutes` now counts the user and system time of the whole bench and of every ngspice run it made, where it counted only ngspice's transient time before. The transient total is still printed as a progress line.

| Figure | tt before | tt after | fast before | fast after |
| --- | --- | --- | --- | --- |
| beta | 0.9451 | 0.9449 | 1.0653 | 1.0922 |
| zero_shift_codes | 0.070 | 0.071 | 0.090 | 0.052 |
| trim_code | 35 | 35 | none (bb changes 7 times over codes 33 to 39) | 35 |
| null_ps | 167.98 | 167.99 | 170.52 | 172.28 |
| pulse_ps | 199.46 | 199.46 | 179.13 | 180.04 |
| cpu_minutes | 17.73 (ngspice transient only) | 15.75 (whole bench) | 21.89 (ngspice transient only) | 16.93 (whole bench) |
| user and system time of the command | 1055 s | 948 s | 1377 s | 1020 s |

Every column comes from `signoff sim signoff/ilcm.toml injection --corner C --at ratio=12` on the schematic, with commit bfa6a62 before and 529c08c after, the fast run before from a copy of bfa6a62 under `build/`. The fast run before gives the CI run's beta (1.065) and its seven sign changes of bb.

### tt, N = 12

The search found the same code (coarse 8, fine 37) in both. Its final run now started from the state predicted from the band's runs instead of from a first run of that code, and read 600.038 MHz instead of 600.036 MHz, ending within 0.02 mV of the old end state on every carried net. The band's fine gain, from codes 31, 37 and 64 instead of 31, 36, 37 and 64, is 164.5 kHz a code instead of 163.7. The probe, curve and trim runs start from that state and the zero shift is converted with that gain, so beta moved by 0.0002 and the zero shift by 0.001 codes. Neither figure moved towards its limit.

### fast, N = 12

Here the search ended on fine code 44 of band 12 where the old one ended on code 43, because the target lies almost midway between them (see above). The probe, curve and trim runs then hold the ring one fine step higher, so every figure of the bench moved. At code 43 the first probe still wandered (corrections of -0.9, 22.4 and 14.7 ps on its last pulses) and ran again, the ring at the end of the curve needed +7.95 ps a cycle, and bb changed sign seven times over trim codes 33 to 39. At code 44 the first probe settled, the ring at the end of the curve needed -0.89 ps a cycle, and bb flipped once, at trim code 35.

Neither code is the truer one, since both lie within half a fine step of the target on their own runs. So the trim row at fast and N = 12 now reads 35, but the cause of the missing flip is not removed. The held ring's wander near zero drift at the fast corner (note "Held ring moves from cycle to cycle at the fast corner") still decides whether the readings change once, and one fine step of the free-running code is enough to change that. beta rose from 1.065 to 1.092, away from its limit, and the zero shift stayed below 0.1 codes.

### Loop bench

The loop bench uses the same search. `signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12` on 529c08c (schematic) found the same code (coarse 8, fine 37) in 9 free runs. It gave the same figures as the same command on commit 991ff0b, whose benches equal those of bfa6a62 and whose search took 16 free runs on the same machine, apart from the injection curve's beta (0.9236 against 0.9237) and agreement_pct (3.49 against 3.5). Its search took 3.54 CPU minutes against 4.52, on a machine more loaded than during the run before (32.6 ms a point against 27.5 in the loop deck).
