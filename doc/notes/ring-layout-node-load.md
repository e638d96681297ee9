# Ring layout and its node loads

The first drawing of the ring cell (commit d72ebc8) passed drc and lvs but ran at only 0.55 to 0.57 of the bare schematic. From a 1.36 V ring supply the extracted ring reached 737 MHz at tt and 833 MHz at fast, and at slow it made fewer than 30 cycles in the 40 ns of the reach deck, against the specification's 800 MHz at every corner (`signoff sim signoff/ring.toml reach`, extracted).

## Cause

The stages sat in one long row with the node tracks of each stage side by side across the cell's 98 um width. Every ring node carried 22 to 27 fF of wiring capacitance, and 7.9 fF of that on p1 was coupling to n1, which swings the other way, so it counts about twice. A bare-schematic sweep at slow with added capacitance on each of the eight nodes gives the budget: 1120.7 MHz with none, 1005.8 with 5 fF, 912.4 with 10 fF, 835.1 with 15 fF and 769.9 with 20 fF (reach deck at slow, schematic).

## Fix

The diffusions of each node are aligned on one routing channel, with the drains and the buffer gates of a node joined inside the row, and the eight ring tracks run in phase order, so that no track lies beside its own complement. Each track is lengthened to the longest (34 um) so that every node sees the same wire. The injection switch's halves swap source and drain, so that p1 and n1 load alike. The drawn ring now carries 13.6 to 19.0 fF on its nodes, the highest on p1 and n1 from the switch, and reaches 877.1 MHz at slow, 997.1 at tt and 1137.1 at fast, 0.75 to 0.78 of the bare schematic (reach deck, extracted, commit ccb5c08).
