# Injection curve read on a slipping ring

The CI run of commit 214bf8f gave beta = 0.697 and zero_shift_codes = 3.21 at tt and N = 12, against 0.970 and 0.72 in an earlier run of the same circuits, and a zero shift of 1.96 codes at slow and N = 12 (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N`, schematic).

## Cause

At tt and N = 12 the free-running search ended at coarse 8 and fine 0, reading 593.881 MHz, 1% below the target, with a fine gain of 32.7 kHz a code. Codes 40 and 42 had read only 66 kHz apart, because vring drifts between free runs, and the search stepped on that slope to code 55 and then, when a second run of code 55 read 71 kHz higher, 89 codes down to code 0. At 593.9 MHz the ring falls 206 ps behind the reference every cycle, more than the largest correction of about 135 ps that one pulse gives, so the ring slipped through the whole sweep. Its crossings fell from 290 ps before to 486 ps after the pulse start, only one point lay within 40 ps of the null, and the fit forced in the two points that bracket the null, which made it a chord from -191.5 to 155.2 ps. The zero shift was converted to codes with the same 32.7 kHz gain. The free runs of that band give about 147 kHz a code, so the 3.21 codes are about 0.7.

The zero shift at slow and N = 12 came from the windows that were compared. The ring's frequency between the last two pulses was read from 5 ns after a pulse to the next one, and the free ring's over the last 1.5 reference cycles. With the reference running, the free ring's frequency follows a pattern that repeats every reference cycle. In the probe run of the fixed bench at tt and N = 12, after injection turns off, the ring reads 600.29 to 601.80 MHz in 2.5 ns bins of one cycle, a spread of 0.25% or about 10 fine codes, so two windows in different parts of the cycle differ by codes even when injection changes nothing. The free-running search reads its 12 ns window in one such part of the cycle as well.

## Fix

The bench now measures in three steps after the free-running search.

1. The fine gain is the slope of a least-squares line through every free run of the chosen band, with the codes spanning at least 24 (one more run 32 codes away where they do not). The fine code is moved on that gain until the free run is within 0.1% of the target, at most twice.
2. A probe runs eight pulses at the reference's own period, then turns injection off with the reference running. The free ring's frequency is read over two whole reference cycles.
3. The sweep runs with the reference period set to N over that frequency, so the ring is at zero detuning whatever code the search chose. It moves the reference out and back by 150, 70, 40 and 20 ps, with the 40 and 20 ps moves to both sides, and ends with three unmoved pulses before injection turns off for three cycles.

The correction that the measurement reads in the free ring after injection turns off (its bias, -2.7 to -14.6 ps in the runs below) is taken off every point, because it is the free ring's own move within the cycle. beta is minus the slope of a line fitted to every point within 40 ps of the null, the null is moved to the line's zero and the fit is repeated until the same points lie within 40 ps. The fit fails with fewer than three points on either side of the null or with a point beyond 40 ps of the wrong sign, so a slipping ring now stops the bench instead of giving a chord.

The zero shift compares the ring's frequency from 5 ns after a pulse to 2 ns before the next one in the last two cycles with injection and the first two without. A drift common to all four windows is fitted and taken out, because the regulator is still settling from the restart of each run. The difference is converted to codes with the band's fine gain. The probe also prints the shift that its held correction implies, but that figure carries the regulator's drift over the run (+0.16 to +0.67 codes in the runs below) and is not used.

The trim runs use the period at which the settled ring at the end of the sweep needs no correction, so bb is read with the ring on its null.

## Results

Each run below is `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out build/final-CN` on the schematic, with the bench of commit b8f45aa. The zero shift is signed here (positive: injection on needs a higher code), and the row takes its magnitude.

| Corner, N | beta | Points in the fit | Null (ps after the pulse start) | Pulse (ps) | Zero shift (codes) | Trim code | Bias (ps) | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 0.9486 | 11 | 157.8 | 189.6 | -0.07 | 17 | -11.97 | 6.02 |
| tt, 16 | 0.8968 | 11 | 151.3 | 188.0 | +0.02 | 15 | -3.77 | 7.39 |
| slow, 12 | 0.9989 | 10 | 203.8 | 255.5 | -0.13 | 52 | -6.40 | 5.95 |
| slow, 16 | 0.9680 | 11 | 200.5 | 252.7 | -0.06 | 41 | -2.72 | 7.75 |
| fast, 12 | 0.9872 | 11 | 161.8 | 163.7 | +0.15 | 21 | -14.57 | 8.08 |
| fast, 16 | 0.9610 | 11 | 138.1 | 153.3 | +0.14 | 11 | -7.13 | 7.19 |

At tt and N = 12 the fine gain from the band's runs is 147.3 kHz a code, the search's was 32.7, and the code moved from 0 to 42 before the probe. At the end of every sweep the settled ring lay within 1 ps of the null, corrected by -0.06 to +0.73 ps a cycle, which agrees with a zero shift of a fraction of a code. beta at tt and N = 16 is the lowest at 0.897. The whole curve there has a slope of about 0.9, so this is the circuit and not the fit.

Taking off the bias moves the null later by the bias over beta, so the nulls above lie 3 to 15 ps later than those of the design note "Injection strength below 0.85 at the slow corner". At fast and N = 12 the null now lies at 0.99 of the pulse.

## Still open

The free-running search in the ring decks reads each code over 15 to 27 ns of a run that starts at a reference edge, which is 0.6 of a reference cycle in one part of it. At the codes that it chose, the probe's whole-cycle frequency differs from the search's reading as the table gives (runs above, codes on the band's fine gain). Every bench that takes the zero-detuning code from that search (the loop bench's start code and CAL's held code among them) is off by as much. The injection bench no longer depends on it.

| Corner, N | Search (MHz) | Whole cycles (MHz) | Codes |
| --- | --- | --- | --- |
| tt, 12 | 600.248 | 600.976 | 4.9 |
| tt, 16 | 800.027 | 800.440 | 4.1 |
| slow, 12 | 600.071 | 600.013 | -0.5 |
| slow, 16 | 800.096 | 800.372 | 2.2 |
| fast, 12 | 600.000 | 600.273 | 1.5 |
| fast, 16 | 799.455 | 799.932 | 3.3 |

The bench takes 5.95 to 8.08 CPU minutes a run, on a machine shared with other runs. The search takes 1.3 to 2.3 of them, the probe and sweep 2.1 to 3.4 and the two trim runs 2.1 to 3.1. The plan's 5 minutes is not reached.
