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

Status: not fixed. The injection bench measures the trim code at every corner and ratio with the regulator in place, and its row injection_trim_code stands in signoff/pending until it holds. A trim step set by a stage whose input swings to vring, so that its current follows the ring's drive at every corner and the step in picoseconds stays nearly the same, is the next attempt.
