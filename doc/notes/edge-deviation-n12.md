# Edge deviation and reference spur at N = 12

At tt and N = 12 the CI run of 214bf8f missed both rows by far (114.4 ps against 20 ps, -23.4 dBc against -35 dBc, schematic). The loop was locked in all ten judged cycles, and its output edges formed a plain sawtooth: each edge came about 10 ps later than the last, and each injection pulled the edges back by about 100 ps. The ring ran about 0.6% slow and the injection corrected the whole drift once a cycle. The fine code's dither and the transient after each pulse are small against that.

## Cause

The free-running search gave a zero-detuning code 38 codes too low (coarse 8, fine 0, 1.0% below 600 MHz), because it took the slope of two fine codes two apart, whose difference is measurement scatter. CAL then calibrated the sampler at a ring running 1% slow and kept trim 33, which puts bb's flip at that detuning, and the loop held it there. The same code made the injection bench read beta 0.697. The note on the zero-detuning search thrown by the slope of two near codes gives the details.

With the search's code right, the same circuits meet both rows at tt and N = 12 (attempt 3 below). The loop settled at fine 30.9, about 7 codes below the free-running zero and about 3 below the code of zero drift under injection, which is the residual sampler offset seen through the gain described in the note on the tracking sampler.

## What the measurement and the circuits contribute

The edge-deviation measure was checked against known signals (a 12 ps sawtooth on a square wave, a fixed offset, one moved edge, a wrong period, bad inputs) in its unit tests, which pass (`python3 -m pytest tests/test_measure.py -k "edge_deviation or spur"`, 21 passed). A study deck at the loop's settled code reproduces the CI figure (116.6 ps over its cycles 4 to 14 against 114.4 ps).

The study decks are the injection deck at fixed codes and trim (refbuf, pulsegen, bias, DAC, regulator, ring, TDC and output buffer with the bench's wire loads, reference through 50 ohm with 200 ps edges, injection on, 14 reference cycles, trap with 1/60 of an output period a step), under `build/study`, at tt, schematic. The edges are judged over one reference cycle near the end of the run. "Best" is the peak to peak of one cycle's edges after removing the constant-detuning ramp that minimises it, which is what the loop can reach at the ideal code.

| Case | Codes, trim | Edges as run (ps) | Best (ps) | vring ripple (mV pp) |
| --- | --- | --- | --- | --- |
| loop's settled code of the CI run | 7, 78, 33 | 106.9 | 6.1 | 0.89 |
| free-running zero | 8, 38, 33 | 21.4 | 6.4 | 0.89 |
| zero drift under injection | 8, 34, 14 | 8.9 | 5.5 | 0.84 |
| pulsegen on its own supply (diagnostic only) | 8, 38, 33 | 29.3 | 2.2 | 0.18 |

vring moves by ±0.4 mV over each reference cycle, with injection on or off. The branch currents show the source: the pulsegen's vring-supplied delay copies draw about 0.33 pC a cycle, 0.11 pC at the reference's rising edge and 0.22 pC after its falling edge, when the 1 µm reset PMOS recharges rd1 and its trim capacitors over about 5 ns while the next copy stage conducts through both devices. At about 0.35% of ring frequency a millivolt, that bends the edge pattern by 3 to 4 ps beyond a straight ramp. The injection short itself does not disturb vring measurably, and the stage-1 swing is back within 4 mV of its steady value in the first nanosecond after the pulse.

## Attempts

| Attempt | Change | Figure | Run |
| --- | --- | --- | --- |
| none | design of 214bf8f | 114.4 ps, -23.4 dBc, locked 10 | CI run of 214bf8f, loop bench, tt, N = 12, schematic |
| 1 | vring decoupling doubled to 400 pF | 20.2 ps as run, 4.8 ps best, ripple 0.44 mV | study deck, codes 8 and 38, trim 33, schematic; not adopted, because 24000 µm² more gate area and a moved regulator pole buy about 1.6 ps |
| 2 | rd1 reset from vdd through a 4 µm PMOS, rd1 pull-down 9 µm | 25.8 ps as run, 6.4 ps best, ripple 0.65 mV; trim step 2.1 and 1.8 ps, range 122 ps | study deck, codes 8 and 38, trim 33, schematic; not adopted, because the charge at the rising edge remains and the trim centre moves by 7 codes |
| 3 | search keeps the band's slope for codes closer than 8 (bench change, in a copy of the repository) | 16.79 ps, -46.06 dBc, locked 10, beta 0.9656, trim 14, agreement 7.15%, power 2.528 mW | `signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12 --out build/sim-loop-tt12` in that copy, schematic |
| 4 | search with the median slope of codes at least 8 apart, the loop decks' step at 1/50 of an output period, and each free run read over a whole reference cycle with the regulator's compensation node started at its DC level | tt: 23.44 ps and -42.03 dBc (N = 12), 30.95 ps and -33.61 dBc (N = 16); slow: 59.86 and -27.35, 78.36 and -25.28; fast: 60.60 and -26.21, 41.81 and -28.01; locked 10 in every run; settled 7 to 25 codes from the zero-detuning code | `signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/runs/loop-C_N` on the merged benches, schematic |
| 5 | tracking clock taken ahead of the injection pulse from the same chain of stage copies, trim on the sampler clock's side, sampler inputs crossed (the design note on the tracking clock ahead of the injection pulse) | sampled crossing moves 0.926 (tt), 0.887 (slow) and 0.973 (fast) ps per ps of drift a cycle, against 0.067, 0.020 and about 0 with the previous pulse generator; untrimmed flip at codes 12 to 48 over tt, slow and fast at N = 12 and 16; no edge deviation figure, because the loop bench was not run | study decks at fixed codes, tt, slow and fast, N = 12 and 16, schematic, outside signoff |
| 6 | the pulse generator of attempt 5 in circuits/, the sampler inputs crossed in the ring, and the loop and injection benches placing the rising crossing of stage 1 in the pulse | tt: 15.17 ps and -42.28 dBc (N = 12), 12.83 ps and -43.07 dBc (N = 16); slow: 6.26 and -56.00, 8.80 and -43.45; fast: 28.29 and -44.91, 14.71 and -41.96; locked 10 in every run; settled within 0.28 codes of the zero-detuning code; agreement 3.73 to 16.60% | `signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/loop-C-N`, schematic |

The same copy at fast and N = 12 (`signoff sim signoff/ilcm.toml loop --corner fast --at ratio=12 --out build/sim-loop-fast12`, schematic) found coarse 12 and fine 43, read beta 0.9255, and CAL walked the trim down from 32 to its flip at 1 and 2. The loop then settled 13 codes below the zero-detuning code with 67.95 ps and -28.16 dBc (locked 10, agreement 2.30%, power 2.670 mW), against 54.5 ps and -30.8 dBc in the CI run with the old search. On the study deck at fast and codes 12 and 43, bb reads 1 at trim 2 and 0 at trim 20, so the flip lies inside the trim range there, and the ring runs 1.1 ps an edge fast at that code. At fast the search was not the cause. The loop, however, settled at fine 29 and 30 with the same trim, while the study deck's bb already reads "slow" at fine 43, a faster ring, so the two decks' equilibria lie at least 13 codes apart. Toggling the fine code between 43 and 44 at every reference cycle on the study deck, as the loop's dither does, left bb at 1 and the ramp at 1.14 ps an edge, so the DAC's code changes are not that difference. The counter, which the whole deck adds, loads ref_b with one flop input only. The injection pulse on the study deck is 160.5 ps wide against 153.7 ps on the whole deck at fast (0.9 V crossings), while the bench's own timing decks give CAL's deck and the whole deck the same width (152.1 and 152.0 ps), so the study deck is not an exact copy of CAL's deck. The difference between CAL's deck and the whole deck was not found. Through the sampler's low gain after the injection, a few picoseconds of it are enough.

At tt and N = 16 the same copy (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16 --out build/sim-loop-tt16`, schematic) found fine 17 instead of 16, CAL again kept trim 14, and the loop gave 20.17 ps and -40.58 dBc (locked 10, power 3.300 mW) against 17.9 ps and -41.4 dBc in the CI run. One code of difference in the stored code moves the edge deviation by about 2 ps there, which is again the sampler's low gain after the injection.

Attempt 6 is the best figure at every corner and ratio. It meets both rows at tt and slow, and at fast with N = 16. At fast and N = 12 the spur is met but the edge deviation stays at 28.29 ps, because the held ring moves by up to 24 ps from one reference cycle to the next there while the fine code dithers by less than a code (the note on the held ring that moves from cycle to cycle at the fast corner).

Before attempt 6, attempt 3 was the best figure and met both rows at tt and N = 12. Attempt 4 puts the search's fix into the bench and reads each free run over a whole reference cycle, because the pulse generator's delay copies move the ring's frequency by about ten fine codes within each cycle. CAL's trim then matches the injection bench's trim code within two codes at every corner and ratio, but the loop still settles 7 to 25 codes from the zero-detuning code, and both rows stay missed at every corner. The circuits are unchanged. The cause that remains is the sampler's low gain after the injection (see the note on the tracking sampler). Attempt 5 mends that gain on study decks with a pulse generator that clocks the sampler ahead of the pulse (the note on the tracking clock ahead of the injection pulse), and attempt 6 runs it in the loop bench.
