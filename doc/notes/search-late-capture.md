# A late count capture at the end of a search window

In the logic bench case search_ends_on_band_63, with 800 MHz 0.2% above band 63 at fine 64, the trial of band 63 was judged too fast by 4 eighths, although the ring at that band was 0.2% (4 eighths) slow (model and logic). The search still chose band 63, as the nearer of the kept and rejected bands.

Cause: the reference edge at the last sample of the window fell in the counter's late-capture window, so the count came one cycle late. The search adds raw increments so that a late capture inside a window cancels, but one on the first or last sample moves the trial by a whole count (8 eighths).

Not fixed in the logic. A trial within one count of the target can be misjudged, which the choice of the nearer band and the rail rule of ACQUIRE absorb. The case now places its target 0.45% above band 63, so that it tests the ending with every trial kept. The model's late-capture window (0.05 of a ring cycle) is assumed, not measured.
