# Tracking clock delay chain

The tracking clock must reach the sampler when the buffered stage-1 crossing that follows the injection null by half a ring period arrives, less the sampler's own delay from its clock to its decision (about 45 ps at tt). That target moves with the ring period, so the delay is built from vring-supplied copies of ring stages and of phase buffer B. Each attempt below was run in exploratory decks under `build/` (refbuf, pulsegen, ring, TDC and output buffer as loads, vring held by a source through 2 ohm and 20 pF), at the vring that gives 600 or 800 MHz free-running. These are schematic figures from decks outside signoff, not from the injection bench.

| Attempt | Delay path | Result |
| --- | --- | --- |
| 1 | four ring-stage copies, buffer B copy, NMOS edge detect, trim on a weakly pulled-up node, two inverters | trk_clk 1110 to 1140 ps after the pulse start at tt, about 370 ps late. The detect and the trim node alone took 460 ps. |
| 2 | three ring-stage copies from a buffered ref_b, buffer B copy, detect on a dynamic node, same trim | the chain followed the ring within 58 ps over tt, slow, fast and N = 12 and 16, but still about 300 ps late |
| 3 | as 2, the trim moved onto the buffered ref_b node and the two inverters after it removed | about 60 ps late at tt. A trim on the VDD side adds its own base delay, because a clear bit's depleted capacitor still loads the node. |
| 4 | three stages driven by ref_b directly, the trim capacitors on the first stage's output, dynamic detect driving trk_clk | bb flips inside the trim range. This is the design in circuits/pulsegen.sp. |

Cause of the first misses: every VDD-domain gate on the path added 50 to 280 ps that does not move with the ring, and an NMOS that detects a 0-to-vring edge trips later at a lower vring, which made the first chain scale 93 ps more than the ring between N = 16 and 12 at tt.

Fix: the chain starts at ref_b, the trim sits on the first stage's falling output, where a set bit's channel stays inverted over most of the swing, and the detect NMOS is wide so that it trips early on the buffer copy's edge.
