# Sampler flip over temperature with the chain timed by the ring

With the pulse generator timed by the ring, the sampler's flip moves by more than 35 trim codes between -40 and 125 °C on the tt process at N = 12, where it moved by 4 with the previous pulse generator (doc/crossings.md). CAL then fails at 125 °C, because the flip lies above code 63. The pulse generator was meant to keep the gap from trk_clk to the injection null a fixed fraction of the ring period, so this is a design failure of the chain.

## Cause

The timing decks of the injection bench at tt_cold and tt_hot with N = 12 (commit 2ef0fb4, extracted ring, schematic pulse generator and regulator) were rerun with every node of the chain saved. These are diagnostic decks outside signoff. The ring runs at 600 MHz at both ends, so a ring stage delay is 208.3 ps at both. From -40 to 125 °C the gap from trk_clk to the null grows by 58.5 ps:

| Part of the gap | Change from -40 to 125 °C |
| --- | --- |
| trk_clk to the pulse start | +35.7 ps |
| pulse start to the null | +22.8 ps (the pulse widens by 34.1 ps) |

The stages that move most:

| Stage | -40 °C | 125 °C | Change |
| --- | --- | --- | --- |
| rd1 to rd2, rising copy | 188.8 ps | 142.5 ps | -46.3 ps |
| rd4 to rd5, falling copy | 121.1 ps | 169.7 ps | +48.7 ps |
| rd2 to set_n, sampler clock detect | 103.7 ps | 89.5 ps | -14.2 ps |
| rd4 to late_n, pulse start detect | 49.7 ps | 60.8 ps | +11.2 ps |
| late to pulse_n, pulse gate falling | 55.6 ps | 74.7 ps | +19.1 ps |

- **Each copy carries one edge.** In the ring, a stage whose output rises gets 28 to 49 ps faster from -40 to 125 °C and a stage whose output falls gets 27 to 54 ps slower, and the two cancel over a period. A chain edge passes rising and falling copies in its own mix: rd4 to rd6, which sets the pulse width, grows by 39.9 ps, where a ring stage pair grows by about 0 ± 10 ps.
- **The two detects see different edges.** rd2 drives the doubled copy rd3, the detect and a buffer load, so its edge slows from 146 to 229 ps between 125 and -40 °C, while rd4's stays at about 70 ps. The sampler clock's detect gets 14.2 ps faster and the pulse start's 11.2 ps slower.
- **The pulse gate is not symmetric.** Its falling edge from late slows by 19.1 ps, while its rising edge from end_d does not.
- **vchain falls below vring at 125 °C:** by 6.3 mV at -40 °C and 32.2 mV at 125 °C. With the chain tied to vring in the same decks, the width grows by 15.6 ps instead of 34.1, which removes about 22 ps of the 58.5.

## Fix, tried and not kept

A chain was built from pseudo-differential ring stage copies whose taps all read rising outputs, the detects are loaded alike, and the pulse end's VDD stages were balanced against the sampler's own change over temperature. On the injection bench the flip lay at code 37 at -40 °C and 45 at 125 °C (tt, N = 12), so CAL had a flip inside the trim at both ends, but that balance rested on the chain supply's fall below vring at 125 °C. With the chain supply fixed the flip lay at 60 at -40 °C, and neither change is in the product (the notes "Pulse generator over temperature" and "Chain supply offset from vring").
