# Tracking clock ahead of the injection pulse

The tracking sampler read the stage-1 crossing half a ring period after the injection null, after the pulse had removed most of the phase error, so bb saw only about (1 - beta)/beta of the drift per reference cycle D (see the note on the tracking sampler that sees only the residual of each injection). The revised pulse generator clocks the sampler before the pulse instead. It reads the falling crossing of stage 1 that comes half a ring period before the rising crossing held in the pulse, and that crossing carries the whole phase error.

## Design

Both edges now come from one chain of vring-supplied ring-stage copies started by ref_b.

| Node | Driven by | Feeds |
| --- | --- | --- |
| rd1 | an NMOS on ref_b, reset from vring while ref_b is low | rd2 |
| rd2 | ring-stage copy | rd3, and the detect of the sampler clock (set_n) |
| rd3 | ring-stage copy, 18 fF MIM | rd4 |
| rd4 | ring-stage copy, 18 fF MIM | the detect of the pulse (late_n) |
| set_n, sa1, sa2 | dynamic detect, inverter, trim stage | trk_clk driver |
| late_n, late | dynamic detect, inverter | the inj_en-gated pulse gate and its delay line |

trk_clk follows rd2 through the detect, one inverter, the trimmed stage and the driver. The pulse follows rd2 through two more ring-stage copies, an identical detect, an inverter and the pulse gate, so the pulse comes about 460 ps after trk_clk at tt and N = 12 and about 310 ps after it at N = 16 (trim 32). The part of that gap that follows the ring period is the two stage copies. The sampler needs the gap to shrink by about 112 ps between N = 12 and 16, and the two copies give about 146 ps, which is the main cause of the spread of the flip point below.

The trim moved from the first stage copy to sa2, a VDD node pulled down by a 4.5 µm NMOS, with six binary NMOS capacitors, now of 0.42 by 0.6 µm units, driven by the trim input inverters as before. A higher trim delays the sampler, as before. The chain still switches on every ref_b edge whatever inj_en is, and only the pulse gate sees inj_en. The copy of buffer B and its sampler-input dummy are gone, because buffer B's delay no longer belongs in the path. The pulse generator draws 0.211 pC a reference cycle from vring (0.117 pC after the rising edge of ref_b, 0.094 pC after the falling one) against 0.325 pC (0.111 and 0.214 pC) before, because the trim capacitors no longer hang on a vring node (tt, N = 12, codes 8 and 34, a study deck with a 0 V source in the pulse generator's vring pin).

The pulse follows ref_b by 0.8 to 1.1 ns instead of about 0.17 ns. With the logic's phase target unchanged, the crossing of stage 1 nearest the pulse is then the rising one, so the sampler's inputs are crossed in the ring cell (sn1 on its positive input) and bb still reads 1 for a slow ring. Note that the ring holds whichever crossing the pulse finds, as before. On the falling crossing bb's sense is inverted, as the note on the loop bench started on the wrong injection crossing describes.

## Gain of the sampler

The figures come from exploratory study decks under build/study (refbuf, pulsegen, bias, DAC, regulator, ring, TDC and output buffer with the injection bench's wire loads and loads, reference through 50 ohm with 200 ps edges, fixed codes and trim, injection on, 14 reference cycles, trap with the bench's time step, schematic). D is the free ring's period between pulses times N, less 20 ns. The sampled crossing is the zero crossing of sp1 - sn1 nearest trk_clk's rising edge, means over cycles 6 to 12.

| Corner, N = 12 | Pulse generator | Codes (fine) | D (ps a cycle) | Sampled crossing after trk_clk (ps) | Gain |
| --- | --- | --- | --- | --- | --- |
| tt | previous, trim 14 | 26, 34, 42 | 45.1, 1.8, -39.2 | 102.6, 99.8, 96.9 | 0.067 |
| slow | previous, trim 53 | 63, 71, 79 | 10.7, -27.7, -67.4 | 119.6, 118.8, 118.1 | 0.020 |
| fast | previous, trim 2 | 44, 52 | 24.6, -25.0 | 99.1, 99.9 | -0.015 |
| tt | revised, trim 32 | 26, 42 | 45.4, -40.7 | 142.7, 63.1 | 0.926 |
| slow | revised, trim 32 | 63, 79 | 4.9, -74.1 | 152.1, 82.0 | 0.887 |
| fast | revised, trim 32 | 44, 52 | 24.2, -25.3 | 101.0, 52.8 | 0.973 |

At fast and fine 36 (D = 71.5 ps) the previous sampler moves by 17 ps more, because beta falls far from zero detuning, so its gain is near zero only where the loop settles. The crossing before the pulse in the previous design's decks moves by 1.08 (tt), 1.01 (slow) and 1.00 (fast) times D, and the revised sampler reads 0.89 to 0.97 of it, about 14 times the previous gain at tt and 44 times at slow, while the previous gain at fast near zero detuning was too small to measure. A sampler offset of 1 ps then costs about 1.1 ps a cycle of drift instead of 15 to 50 ps or more. The revised gain stays a little below 1/beta, which was not looked into further.

## Trim and flip point

The trim was stepped through 0, 8, ... 56 and 63, one code a reference cycle, after four cycles at 32, at the code of about zero drift of each corner, with trk_clk, the pulse and bb recorded. The trim moves only the sampler, so the ring's state does not change with it. The sampler decides about 98 ps (tt), 126 ps (slow) and 61 ps (fast) after trk_clk's 0.9 V crossing, read from the sampled crossing at the N = 12 flips. The flip at zero drift is the middle of the two codes between which bb changes, moved by 0.94 times the deck's own D divided by the trim step. Study decks lock on either crossing depending on their start, so the N = 16 decks were started from the opposite state of stage 1, which made them hold the rising crossing, as the loop does. The same N = 16 decks started as the N = 12 ones held the falling crossing at codes of larger drift, and their sampled crossings put the flip at zero drift at 12 (tt), 27 (slow) and 28 (fast).

| Corner, N | Codes | D (ps a cycle) | Crossing in the pulse | Pulse (ps) | Pulse after ref_b (ps) | Trim step (ps) | trk_clk ahead of the pulse, codes 0 and 56 (ps) | bb flips between codes | Flip at zero drift |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 8, 34 | 2.0 | rising | 197.6 | 996 | 1.16 | 495.9, 430.9 | 32 and 40 | 34 |
| tt, 16 | 28, 14 | -9.6 | rising | 197.6 | 796 | 1.19 | 351.0, 284.2 | 0 and 8 | 12 |
| slow, 12 | 5, 65 | -5.6 | rising | 246.9 | 1065 | 1.42 | 521.0, 441.7 | 40 and 48 | 48 |
| slow, 16 | 27, 40 | -15.7 | rising | 244.1 | 868 | 1.42 | 368.0, 288.6 | 16 and 24 | 30 |
| fast, 12 | 12, 48 | -0.5 | rising | 194.6 | 922 | 0.98 | 464.6, 409.6 | 40 and 48 | 44 |
| fast, 16 | 29, 47 | 15.3 | rising | 180.9 | 733 | 0.97 | 329.2, 274.9 | 32 and 40 | 21 |

Every flip lies inside the middle three quarters of the range (codes 8 to 55), from 12 (tt, 16) to 48 (slow, 12), and the trim covers 61 to 89 ps in steps of 0.97 to 1.42 ps. The N = 16 figures rest on a correction of 8 to 15 codes for the decks' drift, and the two ways of reading them differ by up to 7 codes at fast, so they are good to a few codes only. tt at N = 16 lies 4 codes inside the range, so the margin there is small. The flip still moves 18 to 23 codes between N = 12 and 16, because the two stage copies make the gap follow the ring period by about 30 ps more than the sampler needs. Moving part of the gap into VDD gates mends the ratios but spreads the corners (version 5 below).

An earlier version of the injection bench, whose reference started at a fixed time, agrees (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out build/sim-inj-...`, schematic, on this pulse generator).

| Corner, N | beta | Pulse (ps) | Null (ps after the pulse start) | zero_shift_codes | trim_code | Crossing the bench held | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 16 | 0.9179 | 197.2 | 158.6 | 0.007 | 10 | falling (bb 0 at low codes) | 6.66 |
| slow, 12 | 0.9465 | 250.9 | 197.7 | 0.084 | 47 | rising (bb 1 at low codes) | 5.57 |
| fast, 12 | 1.0191 | 181.1 | 172.9 | 0.007 | none, bb read 1, 0, 0, 0, 1, 1, 0 at codes 33 to 39 | rising (bb 1 at codes 0 to 32, 0 from 40) | 6.27 |
| fast, 16 | 1.1140 | 174.6 | 157.7 | 0.036 | 17, with bb 1 at every code from 17 to 23 | falling (bb 0 at codes 0 to 16, 1 from 24) | 7.32 |

That version held either crossing, and its trim_code was read from whichever it held. At fast and N = 12 it found no single flip, as with the previous pulse generator. The trim step there is about 1 ps, while on the stepped-trim deck at fast, N = 12 and about zero drift the ring's crossings before the pulse (both the sampled one and the one a ring period earlier) move by up to 25 ps from one reference cycle to the next at fixed codes, so bb changes sign more than once near the flip. At 24 ps a cycle of drift the same crossings hold within 0.2 ps. The note on the held ring that moves from cycle to cycle at the fast corner gives what was found of the cause. The beta figures above 1 at fast were not compared with the previous design.

## Attempts

Each row is a version of the pulse generator on the stepped-trim decks (tt, N = 12 and 16, and the corners where given). The trk_clk time is from the pulse start at trim 32.

| Version | Change | Result |
| --- | --- | --- |
| 1 | trim capacitors (0.42 by 0.5 µm units) on rd3, no MIM on rd3 or rd4, trk_clk from set_n through two plain inverters | rd3 fell 395 ps after rd2 at trim 32, about 7 ps a trim step, because a ring-stage NMOS driven from vring carries a fraction of the current of the VDD-driven one |
| 2 | trim moved to sa2 (0.42 by 0.6 µm units), 18 fF MIM on rd4 only | trk_clk 343 ps ahead of the pulse at N = 12 and 221 ps at 16, so the flip lay below code 0 |
| 3 | 18 fF MIM on rd3 as well | step 1.26 ps (tt), 1.45 (slow), 1.03 (fast); flip at zero drift about code 26 (tt, 12), 5 (tt, 16), 40 (slow, 12), 19 (slow, 16), 28 (fast, 12), 21 (fast, 16) |
| 4 | as 2 without MIM, two inverters added before late | gap 382 and 284 ps, flip below code 0 at tt |
| 5 | as 4 with 12 fF MIM on rd4 and two more inverters | the gap shrank by 113 ps from N = 12 to 16, as the sampler needs, but the four VDD inverters put the slow corner about 55 ps (38 codes) later than tt, outside the trim range |
| 6 | as 3 with sa1 doubled (1.68 and 0.84 µm) | trk_clk 60 ps earlier, flip above code 63 at tt and N = 12 |
| 7 | as 3 with sa1 at 0.96 and 0.48 µm | the design in circuits/pulsegen.sp, in the table of the trim and flip point |
| 8 | as 3 with sa1 at 1.01 and 0.505 µm | not kept, see the section on centring the flip point |

## Effect on the benches and the logic

The pulse now comes about 0.83 ns (tt, N = 12) and 0.63 ns (tt, N = 16) later than with the previous pulse generator, close to half a ring period at both ratios. The falling crossing of stage 1 therefore comes within about half a TDC slot of where it came before (335 ps after ref_b at tt and N = 12 against 235 ps on the previous design's deck), so the logic's phase target (TDC slot 1) can stay as it is. The crossing that then sits in the pulse is the rising one, which is why the sampler's inputs are crossed.

The loop and injection benches now hold the rising crossing of stage 1 (p1 - n1) in the pulse. Before each CAL, loop and injection run, a short timing run of the same deck, with one reference edge after 16 ns, gives the ring's rising crossings and the delay from ref_in to the pulse centre, and the first reference edge is placed so that the pulse centre falls on a rising crossing (100 ps after it for the loop's late start). The injection bench checks that the last four pulses of its probe hold the rising crossing and stops otherwise. The loop bench prints whether the TDC slots of the judged cycles pass the logic's crossing check (within two slots of the phase target). The model bench's reference path now lists rd1 to rd4, late_n and late among its driven nodes.

## Runs of the sign-off benches

Injection bench (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out build/inj2-C-N`, and `build/inj-fast-16` at fast and N = 16, schematic). Every run held the rising crossing.

| Corner, N | beta | Pulse (ps) | Null (ps after the pulse start) | zero_shift_codes | trim_code | bb over the fine trim codes |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 0.9496 | 199.4 | 167.5 | 0.048 | 34 | one flip, 33 to 34 |
| tt, 16 | 0.9281 | 196.7 | 158.5 | 0.049 | 10 | one flip, 9 to 10 |
| slow, 12 | 0.9489 | 250.9 | 197.8 | 0.095 | 47 | one flip, 46 to 47 |
| slow, 16 | 0.9659 | 248.9 | 195.2 | 0.030 | 26 | one flip, 25 to 26 |
| fast, 12 | 1.0987 | 179.0 | 168.5 | 0.087 | 41 | one flip, 40 to 41 |
| fast, 16 | 1.2056 | 173.1 | 153.3 | 0.679 | 10 | one flip, 9 to 10 |

The three injection rows hold at every corner and ratio (beta at least 0.85, trim_code in 8 to 55, zero_shift_codes at most 1), with trim_code 10 at N = 16 at tt and fast, two codes inside the range. At fast and N = 12 a first run of the same circuits, whose probe was judged on its last two pulses and whose trim period came from the last pulse of the sweep, gave trim_code 34 with beta 1.0665 and zero_shift_codes 0.017 (`--out build/inj-fast-12`). The 7 codes between the two runs, about 7 ps, come from the fast corner's movement of the held ring, and CAL on the loop bench kept trim 30 there. Each injection run took 7.4 to 10.0 CPU minutes.

Loop bench (`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/loop-C-N`, schematic, four benches side by side). Every run was locked in all ten judged cycles, with every TDC slot passing the logic's crossing check, and CAL ended without a calibration error.

| Corner, N | edge_dev_pp_ps | spur_dbc | agreement_pct | CAL trim (cycles) | Settled code from zero detuning | bb sign changes in cycles 31 to 40 | TDC slot | power_mw | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 15.17 | -42.28 | 5.99 | 28 (14) | -0.08 | 3 | 1 | 2.548 | 15.00 |
| tt, 16 | 12.83 | -43.07 | 6.96 | 4 (37) | -0.12 | 9 | 1 | 3.320 | 18.83 |
| slow, 12 | 6.26 | -56.00 | 4.44 | 51 (27) | -0.02 | 5 | 1 | 2.441 | 14.45 |
| slow, 16 | 8.80 | -43.45 | 3.73 | 20 (21) | -0.03 | 4 | 0 | 3.215 | 17.00 |
| fast, 12 | 28.29 | -44.91 | 16.60 | 30 (15) | -0.08 | 3 | 1 | 2.698 | 18.12 |
| fast, 16 | 14.71 | -41.96 | 5.55 | 4 (40) | -0.28 | 5 | 1 | 3.450 | 23.50 |

The loop now settles within 0.3 codes of the zero-detuning code at every corner, against 7 to 25 codes with the previous pulse generator, and the fine code dithers over about 0.75 codes (tt, N = 12: integrator 2336 to 2384 in a six-cycle pattern). At fast and N = 12 the edge deviation misses the specification's 20 ps. There the lead of the first output edge after each pulse moves over 24 ps from cycle to cycle (1359.9 to 1383.5 ps after the reference in cycles 30 to 40) while the code dithers by less than a code, which is the held ring's movement described in the note on the held ring that moves from cycle to cycle at the fast corner.

CAL at N = 16 ended at trim 4 at tt and at fast, 6 codes below the injection bench's flip and 4 codes above the bottom of the trim range. CAL calibrates at the free-running zero-detuning code, which carries the search's error of a code or two, and each code of drift is about 4 ps a cycle, or about 3 trim steps there. The bench's flip (10 at both) lies in the range, but the margin of CAL at N = 16 is small. The fast corner at N = 16 took 23.50 CPU minutes, over the plan's 20, of which CAL's 40 cycles took 4.66.

The model bench (`signoff sim signoff/ilcm.toml model --corner C --out build/model-C`, schematic-fitted model) gave lock_time_us = 14.459 and rj_ps = 7.132 at tt, 14.599 and 5.375 at slow, and 12.999 and 7.872 at fast, in 12.2, 14.3 and 12.5 CPU minutes (fast and slow side by side). The reference path through the new stage copies adds 0.60 ps rms at tt, 0.65 at slow and 0.94 to 1.01 at fast. Its own injection curve still starts its reference at a fixed time, and at every corner it held the rising crossing at N = 12 and the falling one at N = 16, so its N = 16 curve is not the one that the loop holds. The model bench now places its first edge as the loop does (see the note on the benches timed for the sampler clocked after the pulse). The loop bench's agreement_pct uses the curve that the loop bench measures itself on the rising crossing.

## Centring the flip point

With sa1 at 0.96 and 0.48 µm the injection bench's flip lay at 10 at tt and fast for N = 16, and CAL in the loop ended at trim 4 there, four codes above the bottom of the range, while slow N = 12 read 47 and CAL kept 51. A sampler offset that moves with temperature at a fixed trim (case S5 of the design review) needs margin at both ends, so a version with every flip about four codes higher was tried, with sa1 at 1.01 and 0.505 µm. It was not kept, because it misses injection_beta at fast and N = 12 (below). Its faster rise into the 4.5 µm gate of the trim stage moves trk_clk about 5 ps earlier, and the stage copies, the pulse path and the trim capacitors are unchanged.

A study deck (build/study, refbuf and pulse generator with vring held at the level of the injection bench's probe, 25 fF on inj and trk_clk, reference through 50 ohm with 200 ps edges, schematic) gives the lead of trk_clk on the pulse at the second reference edge.

| Corner | vring (V) | Lead, sa1 0.96 µm, trim 0 and 56 (ps) | Lead, sa1 1.01 µm, trim 0 and 56 (ps) | Trim step, before and after (ps) |
| --- | --- | --- | --- | --- |
| tt | 1.196 | 350.8, 280.8 | 355.1, 285.9 | 1.250, 1.236 |
| slow | 1.107 | 521.8, 439.9 | 527.1, 446.1 | 1.463, 1.446 |
| fast | 1.168 | 327.2, 267.7 | 332.7, 274.1 | 1.063, 1.046 |

trk_clk comes 4.3 to 6.4 ps earlier, and the trim step shrinks by about 1.3%. The leads with sa1 at 0.96 µm agree within 7.2 ps with the stepped-trim decks' table above.

Injection bench (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out build/inj-C-N`, schematic, up to four benches side by side). Every run held the rising crossing. bb flipped once over the fine trim codes in every run but fast, N = 12.

| Corner, N | beta | Pulse (ps) | Null (ps after the pulse start) | zero_shift_codes | trim_code | Before | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 0.9266 | 199.6 | 169.4 | 0.136 | 42 | 34 | 7.48 |
| tt, 16 | 0.9290 | 196.7 | 158.5 | 0.025 | 13 | 10 | 7.72 |
| slow, 12 | 0.9491 | 250.9 | 197.8 | 0.093 | 52 | 47 | 6.52 |
| slow, 16 | 0.9661 | 248.9 | 195.2 | 0.024 | 29 | 26 | 7.39 |
| fast, 12 | 0.7569 | 176.0 | 165.7 | 0.100 | none, bb read 1, 1, 1, 0, 1, 0, 0, 0, 0 at coarse codes 0 to 63 | 41 | 7.63 |
| fast, 16 | 0.9879 | 173.3 | 155.3 | 0.157 | 17 | 10 | 8.54 |

Loop bench (`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/loop-C-N`, schematic). Every run was locked in all ten judged cycles, with every TDC slot passing the logic's crossing check, and CAL ended without a calibration error.

| Corner, N | edge_dev_pp_ps | spur_dbc | agreement_pct | CAL trim (cycles) | CAL trim before | power_mw | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 16 | 12.83 | -43.06 | 6.93 | 7 (34) | 4 | 3.321 | 18.12 |
| slow, 12 | 8.25 | -57.63 | 7.30 | 54 (30) | 51 | 2.439 | 14.70 |
| fast, 16 | 14.44 | -41.45 | 4.18 | 10 (31) | 4 | 3.452 | 20.53 |

At fast and N = 12 injection_beta misses (0.7569 against at least 0.85) and trim_code was not measured, because bb changed sign more than once over the coarse trim codes, so this version does not hold every row and circuits/pulsegen.sp keeps sa1 at 0.96 and 0.48 µm. The correction curve there is flat from 152.6 to 177.2 ps after the pulse start (1.3 to -1.4 ps), where the earlier run had a step of 22 ps between 174.9 and 178.1 ps, and the coarse trim readings change sign three times, as the first version of the injection bench found at the same corner. Both look like the held ring's movement from cycle to cycle at the fast corner. Whether the earlier sampler clock causes the miss, or only moves the bench's probe and trim points onto that movement, was not checked, and the miss was not mended. The other five corners and ratios hold the three injection rows, with trim_code from 13 (tt, 16) to 52 (slow, 12), 5 codes inside the bottom of the range of 8 to 55 and 3 inside its top. The bench's flips moved up by 3 to 8 codes. tt at N = 12 moved by 8, twice what the 4.7 ps at tt on the study deck gives, which was not looked into. The loop rows hold at the three runs, with edge_dev_pp_ps 12.83 (tt, 16), 14.44 (fast, 16) and 8.25 (slow, 12) against 12.83, 14.71 and 6.26 before. At slow and N = 12 the loop settled 0.62 codes from zero detuning against -0.02 before.

CAL ended at 7 (tt, 16), 10 (fast, 16) and 54 (slow, 12), 3, 6 and 3 codes above its earlier trims. The CAL trims now span 7 to 54, about as wide as the middle three quarters of the range (8 to 55), so tt at N = 16 still lies a code below it. A further shift would only move the missing margin to the slow end. More margin at both ends needs a smaller spread of the flip between N = 12 and 16, which the two stage copies set (see the trim and flip point above). The loop bench at tt N = 12, slow N = 16 and fast N = 12, and the model bench, were not run on this version.

## What was not run

The vring ripple that the chain's charge leaves, the power of refbuf and pulsegen on their own, the trim's monotonicity between the codes stepped, and mismatch were not measured. The fast corner's movement of the held ring was not mended.
