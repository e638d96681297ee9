# Sampler flip point against the trim range over the corners

With the tracking clock path of circuits/pulsegen.sp, bb was read once a reference cycle at trim codes 0, 8, ... 56, 63 with the ring held at zero detuning under injection. These runs used the exploratory decks of the tracking clock note (vring from a source, not the regulator), so they are schematic figures from decks outside signoff.

| Corner | N | Trim step (ps) | bb flips between codes |
| --- | --- | --- | --- |
| tt | 16 | 1.7 | 24 and 32 |
| tt | 12 | 1.4 | 32 and 40 |
| slow | 16 | 2.4 | 48 and 56 |
| slow | 12 | not measured | below 16 (the ring had not settled at codes 0 and 8) |
| fast | 16 | 1.1 | 8 and 16 |
| fast | 12 | 0.8 | 0 and 8 |

The flip lies in the middle three quarters of the range (codes 8 to 55) at tt and at slow and fast for N = 16, but not at fast for N = 12, and probably not at slow for N = 12.

Cause: the step is set by a VDD-driven NMOS charging the trim capacitors, so it is three times larger at slow than at fast, while the spread of the flip point in picoseconds is about 80 ps. The step cannot grow at slow without passing 2.5 ps.

The injection bench, with the first regulator in place, gives these trim codes (`signoff sim signoff/ilcm.toml injection --corner CORNER --at ratio=N`, schematic):

| Corner | N | Trim code at the flip |
| --- | --- | --- |
| tt | 16 | 21 |
| tt | 12 | 27 |
| slow | 16 | 38 |
| slow | 12 | none, bb reads 1 at every code |
| fast | 16 | 5 |
| fast | 12 | none, bb reads 0 at every code |

On the revised regulator, tt and N = 16 gives code 22 and slow and N = 16 gives code 44. The fast corner at N = 16 misses the middle three quarters of the range, and at slow and fast for N = 12 the flip lies outside the range. Removing the ring-node dummy loads from the first stage's output, which is driven from ref_b and does not follow the ring anyway, moved the fast-corner sampling edge only 1 to 3 ps earlier in the exploratory deck, so it was not kept.

## With the transmission-gate injection switch

The transmission-gate switch of the design note "Injection strength below 0.85 at the slow corner" holds the edge in stage 1 for the whole pulse, so the null moved from 0.67 to about 0.78 of the pulse and the crossing that the sampler reads came later. The injection bench with that switch and the old tracking delay read bb = 0 at every code at slow and N = 16, bb = 1 at every code at slow and tt for N = 12, and a flip between codes 56 and 63 at tt and N = 16 (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N`, schematic).

Reruns of the bench's trim decks (outside signoff, the bench's own codes and start state, with trk_clk and the stage 1 nodes recorded) placed the flip as follows. Times are trk_clk's rising edge after the pulse start.

| Corner, N | Tracking delay | trk_clk at codes 0 to 63 (ps) | bb flips between codes |
| --- | --- | --- | --- |
| slow, 16 | as before | 719 to 871 | none, bb 0 at every code |
| slow, 16 | 35 fF on rd2 and on rd3 | 1014 to 1178 | none, bb 1 at every code |
| slow, 16 | 18 fF on rd3 | 821 to 973 | 40 and 48 |
| tt, 16 | 18 fF on rd3 | 869 to 980 | 8 and 16 |

The capacitor is a MIM capacitor on the last ring-stage copy, so the delay it adds follows the ring's drive at every corner. The 18 fF capacitor is in circuits/pulsegen.sp. With it, the injection bench gives these trim codes (`signoff sim signoff/ilcm.toml injection --corner C --at ratio=N`, schematic):

| Corner, N | Trim code at the flip | CPU minutes |
| --- | --- | --- |
| tt, 16 | 15 | 5.49 |
| tt, 12 | 17 | 4.83 |
| slow, 16 | 42 | 5.37 |
| slow, 12 | 53 | 4.65 |
| fast, 16 | 10 | 6.96 |
| fast, 12 | none, bb reads 1 at codes 0 to 16 and 19 to 20, 0 at 17, 18 and 21 to 63 | 6.00 |

## Cause of the remaining miss

At fast and N = 12 the coarse codes place the flip between 16 and 24, but the codes in between read 0, 0, 1, 1, 0, 0, 0 from 17 to 23, so the bench reports no code. The trim step there is about 0.8 ps, which is probably below the spread of the sampling instant from one reference cycle to the next, so bb does not change sign only once.

The flip still moves by about 30 codes between tt and slow, because two parts of the path to it do not follow the ring. The pulse width, and with it the null at 0.77 to 0.90 of the pulse, is set by VDD gates (253 ps at slow, 188 ps at tt, 153 ps at fast for N = 16). The trim step is set by the VDD-driven NMOS of the first stage copy (2.4 ps at slow, 1.1 ps at fast). The slow corner at N = 12 (code 53) lies two codes from the edge of the middle three quarters. A tracking delay that starts from the pulse generator's own delay line near the null, rather than from ref_b, and trim capacitors on a stage whose input swings to vring are the next attempt. They have not been tried.

Status: not fixed at fast and N = 12. The row injection_trim_code stands in `signoff/pending` with these figures.
