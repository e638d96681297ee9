# Scheduling the benches of a CI run

signoff starts the runs of a configuration in the order of its rows (tuning, dnl, loop, model, logic, flow, then the project's own rows: dac, sampler, injection), each run as one of its slots frees. The wall time of a CI run is therefore the CPU time over the eight cores plus the tail of the runs that start last.

## Twelve slots (CI run of e144706)

The specification check took 2912 s and the benches 287 CPU minutes, so perfect packing would have taken about 36 minutes. The run folders' times show the tail:
- The nine dnl samples and the three tuning runs took the twelve slots at the start.
- Five loop runs started after about 7.5 minutes, when the dnl samples ended.
- The sixth loop run, fast with N = 16, the longest at 23.2 CPU minutes, waited for a slot until 15.9 minutes. It ended last, at 48.5 minutes, alone on the machine for its last 6 minutes.

## Niced short benches and sixteen slots (CI run of cc4bbe3)

The tuning, dnl, injection, sampler and dac benches lowered their own priority (nice 10), so that the loop and model runs, the longest chains, would keep the cores, and signoff got sixteen slots.

- The specification check took 3154 s, longer than before.
- The niced runs held their slots while the loop and model runs took the cores. The injection runs were the last to end.
- A run of the flow bench (two threads) shared the machine for most of that CI run, so the two configurations were not compared on equal terms.

Cause: a run that is starved still holds its slot, and signoff starts the later benches only as slots free, so lowering the priority of early benches delays the later ones.

Fix: no bench changes its priority.

## Fourteen slots, with the flow bench (CI run of c3ad36d)

With fourteen slots, so that every loop run could start once the first dnl runs ended, the run took 5123 s and 563 CPU minutes: the specification check 4387 s and the planted faults 695 s.
- Every bench took 35 to 86% more CPU time than in the run of e144706 with twelve slots: loop 167 against 109 minutes, injection 95 against 51, tuning 42 against 29. The machine's cores were shared by up to twenty processes, which was then taken as the cause; the copies of one deck in a later section do not bear that out, and the two runs were made in different sessions.
- The flow bench started after the loop, model and logic runs, and its detailed routing took 34 minutes of wall time among the other runs. It ended the specification check at 73 minutes, alone on the machine for the last 10.

Fix: twelve slots again, the setting of the run of e144706, which had the shortest check (2912 s without the flow bench). The last commit was not run whole with it.

## Memory

The model bench's device-noise deck held 4.4 GB at its end (doc/notes/model-bench-cost.md). Three model benches at once beside the loop benches could have taken the machine's memory. The deck now frees each bias point's plots once written, and holds 0.52 GB.

## Copies of one deck side by side (commit c8793fb)

The CPU time that the benches took differed by 35 to 86% between the CI runs of e144706 and c3ad36d, which ran in different sessions. To see whether more processes than cores cost CPU time, one deck, the dnl bench's first free run at tt (38 ns of transient, 2.5 ps steps), was copied N times and the copies started at once by a script in /tmp, each timed by /usr/bin/time. Nothing else ran on the machine. User CPU seconds of each copy:

| Series | N = 1 | N = 2 | N = 4 | N = 8 | N = 12 | N = 16 |
| --- | --- | --- | --- | --- | --- | --- |
| first | 19.14 | 21.63, 21.89 | 22.05 to 25.02 | 20.16 to 26.56, mean 23.69 | 21.70 to 25.17, mean 23.34 | |
| second | 26.85 | | | 27.46 to 32.50, mean 30.56, then 18.08 to 29.60, mean 23.29 | | 29.30 to 34.96, mean 32.12 |

Within a series, twelve or sixteen copies took no more CPU time each than eight, so a process waiting for a core costs no CPU time here; the copies beyond eight only wait. Between the series the same deck took up to 40% more CPU time, more than between eight and sixteen copies. The difference between CI runs on different days is of that kind, and the slot count does not explain it.

Fix: thirteen slots, so that all six loop runs start as the first ten dnl runs end, in place of the sixth waiting for a slot.

## Thirteen slots, with the padded flow (CI run of e6879b2)

The run took 5002 s and 575 CPU minutes: the specification check 4182 s and 503 CPU minutes, the planted faults 761 s.
- The three tuning runs and ten dnl runs took the slots at the start. All six loop runs started at 11 minutes, when those dnl runs ended, and ended at 51 to 66 minutes.
- The flow bench started at 25 minutes and ended at 59, at 31.6 CPU minutes against 63.4 before the padding (doc/notes/flow-cost.md), so it no longer ended the check.
- The injection runs, the last rows in signoff's order, started at 31 to 51 minutes. The last of them, fast with N = 16, ended the check at 69 minutes, alone on the machine for about seven minutes.
- The decks took more CPU time than in the run of c3ad36d in an earlier session (the dnl bench 86.4 against 70.2 CPU minutes, the model bench 70.3 against 60.2), so the two runs' times do not compare the slot counts alone.

The specification check's 503 CPU minutes on eight cores cannot end before 63 minutes, whatever the order of the runs, so the 60 minutes that the issues ask needs less simulation, not another schedule (budget_ci_time).
