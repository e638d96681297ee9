# Pulse generator over temperature

This design is not in the product. It was merged with the chain supply that copies vring (the note "Chain supply offset from vring") and run again, and the pair was taken out before the CI run of this stop (commit 61b496a puts back the pulse generator and regulator of commit 1db3e1b). With the chain supply fixed the flip again moved by 23 codes from 27 to -40 °C, the curve at slow with N = 12 was one-sided, and two mismatch samples of the dnl bench stopped on the regulator's chain loop (section With the chain supply copying vring, below). The design as it stood before that merge, r1 on the old regulator, is the best candidate recorded so far for the flip over temperature, but it was run on the loop bench at three of six corners and ratios and not on the dnl bench.

The pulse generator's timing chain is built from copies of the ring's pseudo-differential stages, so that the sampler's flip holds its trim code from -40 to 125 °C. With the chain of single-ended copies it moved by more than 35 codes on the tt process at N = 12 (see the note "Sampler flip over temperature with the chain timed by the ring").

## Design

Five stages on vchain, each a ring stage (two inverters of 10 µm and 3 µm at 0.3 µm, the 0.8 µm cross-coupled pair and the drains of the hold devices), make one edge per reference edge. ref_b starts the n side through one inverter and the p side through two, because the n side's rising output waits for the p side's falling one through the cross-coupled pair. Every stage has one rising and one falling output, as in the ring, so the chain's delay between two taps is a whole number of stage delays in which the rising and falling delays cancel.

| Edge | Chain output | Path after the detect |
| --- | --- | --- |
| trk_clk | c3n, rising | sa1, sa2 (trim capacitors), trk_clk |
| Pulse start | c4p, rising | copy of the sampler clock path, copy of the sampler's clock inverter and its load, late |
| Pulse end | c5n, rising | copy of the sampler clock path, ed1, ed2 (weak PMOS and 1.5 fF), end_d |

Each tapped output drives the same dynamic detect as before (precharged while ref_b is low, a 6 µm NMOS on top of a 6 µm NMOS gated by ref_b), and each untapped output carries a 6 µm NMOS gate, so that every chain output is loaded alike. The copies of the sampler clock path now load their trim node through replicas of the trim inverters. With the capacitor channels tied straight to the rails, the copy ran 13 ps slower than the real path at -40 °C and drifted 14 ps against it from -40 to 125 °C.

The gap from trk_clk to the pulse end is two chain stages plus the end path's VDD stages. The sampler needs a part of the gap that does not scale with the ring (about 2.3 ring stage delays plus 225 ps fitted the previous design's figures at tt), and that part is the end path's extra delay: ed1 falls fast, ed2 rises slowly through a 0.42 µm PMOS, and end_d, with a strong NMOS, falls low on that ramp. A slow rising stage and a low-threshold detect get faster when hot, while the NAND gate and the falling stages get slower, and the end path was balanced so that the gap follows what the sampler needs over temperature.

Refbuf and pulsegen together take 69 µA from VDD and 30 µA from vchain at tt, 27 °C and 50 MHz, about 0.18 mW, against 59 µA and 15 µA before. This was measured in a small deck of refbuf and pulsegen with vchain held at 1.15 V, outside signoff. The chain's mean current from vchain has doubled, which the chain supply loop must carry.

## Injection bench

Each run is `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out build/runs/r1-CN` for tt, slow and fast, and `signoff sim crossings/crossings.toml injection --corner C --at ratio=N --out build/runs/r1-CN` for tt_cold and tt_hot, on commit 5f1955e (extracted ring, schematic pulse generator and regulator, with the regulator of that commit, whose vchain falls 32 mV below vring at 125 °C). The pulse in units of τ uses τ = 208.3 ps at N = 12 and 156.3 ps at N = 16.

| Corner, N | beta | trim_code | zero_shift_codes | spread_ps | curve_step_ps | null_ps | pulse_ps | Pulse (τ) | cpu_minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 0.947 | 26 | 0.110 | 1.10 | 18.68 | 279.3 | 304.9 | 1.46 | 10.98 |
| tt, 16 | 1.002 | 34 | 0.002 | 0.75 | 19.77 | 196.2 | 223.2 | 1.43 | 13.77 |
| slow, 12 | 1.047 | 45 | 0.084 | 1.38 | 18.95 | 259.3 | 288.9 | 1.39 | 11.71 |
| slow, 16 | 0.886 | 45 | 0.004 | 0.15 | 16.27 | 151.3 | 196.3 | 1.26 | 10.59 |
| fast, 12 | 0.845 | 20 | 0.121 | 6.98 | 12.90 | 299.3 | 307.4 | 1.48 | 10.59 |
| fast, 16 | 0.900 | none, bb changes 5 times over codes 25 to 31 | 0.254 | 5.31 | 17.87 | 212.7 | 225.8 | 1.44 | 10.71 |
| tt_cold, 12 | 1.009 | 37 | 0.007 | 1.31 | 22.79 | 313.1 | 321.0 | 1.54 | 11.75 |
| tt_hot, 12 | 0.996 | 45 | 0.359 | 1.34 | 20.14 | 287.0 | 312.4 | 1.50 | 12.44 |
| tt_hot, 16 | 1.032 | 35 | 0.016 | 0.45 | 20.19 | 179.7 | 203.8 | 1.30 | 11.34 |

Before this change (CI run of 0e05a11 and the crossings runs of 2ef0fb4) the trim code was 46 and 30 at tt, 53 and 27 at slow, none and 41 at fast (N = 12 and 16), tt_cold at N = 12 had no single flip (bb changed five times over codes 9 to 15), and at tt_hot with N = 12 bb read 1 at every code. The base runs of this branch on commit 1db3e1b repeat that: trim code 46 and beta 0.886 at tt with N = 12, bb alternating over codes 25 to 31 at tt_cold (beta 1.114, spread 14.45 ps), and bb 1 at every code at tt_hot (beta 1.096).

From -40 to 125 °C the flip now moves by 8 codes (about 10 ps) at N = 12, against the budget of 3 ps, and every flip found lies inside codes 8 to 55 (20 to 45). The flip at 27 °C lies 11 codes below both ends, because neither the sampler's need nor the end path's delay changes linearly with temperature (see below). At N = 12 and 16 the flip lies 8 codes apart at tt, 0 at slow and 10 at tt_hot, where it lay 16 to 26 codes apart before. At fast with N = 12 the probe now settles, but beta is 0.845, under the project's 0.85, and the held crossing still moves by up to 7 ps from pulse to pulse. At fast with N = 16 the held ring alternates by about 5 ps and bb changes five times near the flip, so no code is reported.

## What the sampler needs

The study decks below reuse the timing and trim decks of the injection bench from the base runs at tt, tt_cold and tt_hot with N = 12 (commit 1db3e1b), with the candidate pulse generator swapped into signoff's netlist, the codes and the reference period of the base run, and the trim stepped by 4 codes in one run. These are diagnostic decks outside signoff, schematic pulse generator on the extracted ring. Their flips agree with the bench within about 4 codes, and a different first reference edge alone moved one by 4 codes.

At the flip, the crossing of buffer B's outputs (sp1 - sn1) comes after trk_clk by 151 ps at -40 °C, about 133 ps at 27 °C and about 134 ps at 125 °C. The sampler therefore needs trk_clk 17 ps nearer the crossing when hot, and most of that change lies between -40 and 27 °C. In the same decks the crossing comes 545 to 556 ps less after trk_clk than the pulse end does, so the gap from trk_clk to the pulse end in the timing deck predicts the flip within about 5 ps.

In the timing decks the chain's two stages from c3n to c5n grow by 14.9 ps from -40 to 125 °C with vchain from the regulator. With vchain held by an ideal source at vring's level they shrink by 4.6 to 7.9 ps (wire of 8 and 12 fF), so most of the growth is vchain's fall below vring. The detects of trk_clk and of the pulse end cancel within 1.2 ps.

## With an ideal chain supply

The design was balanced on the bench with the present regulator, whose vchain falls 32 mV below vring at 125 °C, and that fall is part of the balance. In the study decks with vchain held by an ideal source at vring's level (timing and trim decks both), r1 flips near code 30 at -40 °C, 10 at 27 °C and 14 at 125 °C. A variant with the sampler's clock inverter copied into the end path again and ed1 and end_d at 0.6 µm and 1.2 µm, and 2.4 µm and 1.2 µm (s3, 10.5 fF of chain wire), flips near 18, 22 and 34 with the ideal supply, and at 36 to 40 and above 63 (-40 and 125 °C) with the present regulator. Once the chain supply holds vchain at vring over temperature, the end path must be balanced again, between r1 and s3. Neither s3 nor such a mean was run on the bench.

## Attempts

| Attempt | Change | Gap, -40 / 27 / 125 °C (ps) | Flip, -40 / 27 / 125 °C (study decks) |
| --- | --- | --- | --- |
| Previous design | single-ended copies rd1 to rd6 | 694.7 / 714.9 / 764.2 | 24 to 36, alternating / 44 to 48 / above 63 |
| A | five pseudo-differential stages, ref_b and one inverter start them, clock copy and two inverters on the end | 688.9 at 27 °C | not run |
| b4 | A with two minimum inverters on the p side | 702.5 / 709.2 / 749.3 | 32 to 36 / 36 to 40 / above 63 |
| g1 | b4 with a 0.6 µm PMOS stage on both pulse edges | 764.8 / 763.9 / 797.4 | above 63 at all three |
| k3 | g1 with replica trim inverters, 12 fF of chain wire, start through one 2.4 µm inverter | 717.1 / 713.0 / 738.5 | 48 to 52 / 40 to 44 / above 63 |
| k4 | k3 with a 1.26 µm stage in place of the 0.6 µm one | 653.1 / not run / 685.9 | below 0 / not run / 32 to 36 |
| r1 (taken) | k3 without the clock copy on the end, ed1 to end_d as in the design, 10.5 fF of chain wire | 700.3 / 682.8 / 695.5 | 36 to 40 / 24 to 28 / 40 to 44 |

The gap is from trk_clk at mid trim to the falling edge of inj in the timing deck, with vchain from the regulator.

- **A:** the p side of stage 1 fell 195 ps before the n side rose, and the two sides of each stage stayed 80 to 240 ps apart up to stage 5, so the taps on alternate sides did not lie whole stages apart. Starting the p side through a pass gate, through two inverters, or with a stronger cross-coupled pair in the first two stages left 31 to 161 ps between the sides at stages 2 to 4. Two minimum inverters (b4) left 7 ps at stage 1, 85 ps at stage 2 and 10 ps at stage 5, and were kept.
- **b4:** the gap grew 46.8 ps from -40 to 125 °C. The chain's two stages gave 11.6 ps (vchain 32 mV low), the end path's copy against the sampler clock path 14 ps, and the clock copy, the inverters and the NAND gate after it 22.6 ps.
- **e0 to q2:** timing decks only, at -40 and 125 °C, on the end path after the copy, mostly with vchain held at vring's level. Most stages whose output rises got 7 to 12 ps faster from -40 to 125 °C, and those whose output falls 3 to 17 ps slower. A 0.6 µm PMOS stage driving end_d changed by -11 ps for about 95 ps of delay, a 1.26 µm one by -3 ps. With the ideal supply, a strong NMOS in end_d moved the gap's drift from +4.8 to +2.2 ps, dropping the clock copy from the end path and putting a fast falling stage ahead of the slow one moved it to -16.4 ps, and a 0.42 µm PMOS with 1.5 to 3 fF moved it to -25 to -27 ps. Adding two inverters ahead of the start, to narrow the pulse, made it 0.85 τ wide at 125 °C, and the end then waited on the start.
- **k3 and k4:** with these two the sampler's need was read from the trim decks (above). k3 left the gap 21 ps above what the sampler needs at -40 °C and 53 ps above at 125 °C.
- **r1:** the design above. With vchain held by an ideal source at vring's level, the timing decks give a gap 14.6 ps shorter at -40 °C and 33.1 ps shorter at 125 °C than with the regulator, and the trim decks flip near codes 30, 10 and 14 (see With an ideal chain supply).
- **r2 (timing decks only):** r1 with the taps one stage earlier (c2p, c3n, c4p), which puts the pulse 190 ps after where the previous design put it instead of 390 ps. The gap grew 6.6 ps from -40 to 125 °C and the pulse narrowed to 1.06 τ at 125 °C, so it would need the end path balanced again. It was not run on the bench.

## Loop bench

`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/runs/loop-r1-CN` on commit 1957a96 (extracted ring, schematic pulse generator and regulator).

| Corner, N | CAL trim | CAL cycles | TDC slot in lock | Edge deviation (ps) | Spur (dBc) | Drift (ps) | Power (mW) | cpu_minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 24 | 31 | 7 | 7.21 | -53.2 | 1.61 | 2.918 | 16.59 |
| tt, 16 | 35 | 37 | 6 | 6.79 | -48.9 | 5.22 | 3.799 | 20.46 |
| fast, 12 | 13 | 71 | 7 | 11.35 | -49.63 | 4.97 | 3.110 | 24.59 |

Every slot in lock passes the logic's crossing check, so the later pulse did not make injection take the wrong crossing at these three. At fast with N = 12 the edge deviation misses the stretch limit of 10 ps, and CAL took 71 cycles with 9 sign changes of bb. The other corners were not run.

## Still missed

- The flip moves 8 codes (about 10 ps) from -40 to 125 °C on the bench, against the budget of 3 ps. It lies 11 codes lower at 27 °C than at either end, and the balance depends on the present regulator's fall of vchain at 125 °C (see With an ideal chain supply).
- At fast with N = 12, beta is 0.845 and the spread 6.98 ps. At fast with N = 16 the spread is 5.31 ps and no single flip is found. Both come from the held ring's move from pulse to pulse at the fast corner, which the previous design showed too (6.85 and 6.44 ps).
- Beta is above the plan's 1.0 at slow with N = 12 (1.047), tt with N = 16 (1.002), tt_cold (1.009) and tt_hot with N = 16 (1.032).
- The pulse centre now comes 384 ps later after ref_in at tt and N = 12 (1864 ps against 1480 ps), about 1.8 TDC slots. Acquisition aligns the ring to the logic's target slot and injection then pulls it to the nearer crossing of stage 1, so the crossing that injection picks after acquisition may change. The loop bench passed the crossing check at tt (N = 12 and 16) and fast (N = 12), and was not run at the other corners.
- The chain takes 30 µA from vchain, twice the previous chain's current.
- The new devices are not drawn.

## With the chain supply copying vring

The design above was merged with the chain supply that copies vring (commit e662c1d) and run on the injection and loop benches, `signoff sim signoff/ilcm.toml BENCH --corner C --at ratio=N` and `signoff sim crossings/crossings.toml injection --corner C --at ratio=N` for tt_cold and tt_hot (extracted ring, schematic pulse generator and regulator). With vchain no longer below vring the chain runs faster, and the flip fell by about 12 codes at tt with N = 12. The chain's wire load was then raised to move it back. All nine runs of the last tree ran side by side with six loop runs and two dnl runs on eight cores, and the runs still going after about 47 minutes were stopped, so that the CI run could start. A run marked stopped gave no figure.

| Chain wire | Corner, N | beta | trim_code | zero_shift_codes | spread_ps | Loop |
| --- | --- | --- | --- | --- | --- | --- |
| 10.5 fF (r1) | tt, 12 | 1.010 | 14 | 0.054 | 1.14 | CAL trim 12, edge deviation 11.47 ps, spur -54.41 dBc, drift +3.86 ps, agreement 5.33% |
| 10.5 fF (r1) | tt_hot, 12 | 1.100 | 14 | 0.221 | 0.51 | not run |
| 10.5 fF (r1) | fast, 12 | 0.782 | none, bb reads 0 at every code | 0.045 | 2.46 | not run |
| 17 fF | tt, 12 | 0.910 | 53 | | 3.75 | not run |
| 17 fF | fast, 12 | failed, 8 points of the curve before the null and 2 after it | | | | not run |
| 13.5 fF (commit f48a5f5) | tt, 12 | 0.917 | 37 | 0.022 | 1.86 | CAL trim 35 (28 cycles), then stopped |
| 13.5 fF | tt_cold, 12 | 0.949 | 60 | 0.008 | 3.62 | |
| 13.5 fF | tt_hot, 12 | 1.074 | stopped | 0.273 | 2.61 | |
| 13.5 fF | tt_hot, 16 | 1.048 | stopped | 0.018 | 0.18 | |
| 13.5 fF | slow, 12 | failed, 2 points of the curve before the null and 6 after it | | | 0.10 | stopped |
| 13.5 fF | slow, 16 | 0.891 | stopped | 0.002 | 0.37 | stopped |
| 13.5 fF | fast, 12 | 0.779 | stopped | 0.095 | 8.49 | stopped |
| 13.5 fF | fast, 16 | 0.877 | stopped | 0.218 | 14.52 | stopped |
| 13.5 fF | tt, 16 | stopped | | | 5.81 | stopped |

With 13.5 fF the flip lay at 37 at 27 °C and 60 at -40 °C, so CAL would again run off the trim at one end, now the cold one, and the held ring at fast moved by 8.5 to 14.5 ps from one pulse to the next. The end path had been balanced against the old regulator's fall of vchain at 125 °C, as the section on an ideal chain supply foresaw, and it was not balanced again.

The dnl bench at tt on the same tree (`signoff sim signoff/ilcm.toml dnl --corner tt`) gave dnl_lsb 0.0755 and crossing_dnl_lsb 0.1938 at the corner, but two of its ten mismatch samples stopped in their first free run at code 41, 64: sample 5 on a singular matrix at the chain loop's zero node (xvreg.czero) and sample 8 on a value out of range. The chain loop is the only block that changed in the regulator. The cause was not found.

The next revision should balance the end path with vchain at vring's level (between r1 and s3 of the attempts above), find why the chain loop copying vring stops the mismatch samples, and then run every corner and ratio of the injection, loop and dnl benches on the merged tree.
