# A late count capture at the edge of a search window

The band search adds the raw phase increments of a window modulo 256, so that a count captured one ring cycle late in the middle of a window adds 8 eighths and then takes them back. A late capture on the sample just before the window, or on its last sample, is not taken back and moves the trial by a whole count (8 eighths).

This was met twice in the logic bench (model and logic, `python3 -m benches.logic`):

- In top_band_slow_gain (slow-corner tuning, 800 MHz at 0.4 of the way from band 62 to band 63), after the logic registered its inputs, the sample before the band 62 window was captured late. Band 62 measured 14 eighths from the target instead of about 6, band 63 measured 9, and the search chose band 63, one band off. The ring still locked, at fine code 17 of band 63. This case fails.
- In the first search_ends_on_band_63 (800 MHz 0.2% above band 63 at fine 64), the last sample of the band 63 window was late, so band 63 was judged too fast and the search ended on the choice between bands 62 and 63 instead of keeping every trial. The case now places its target 0.45% above the band, more than one count, so that it tests the ending with every trial kept.

Not fixed. Summing the phase that the phase detector corrects to the nearest prediction, instead of the raw increments, would remove the error at both edges of the window. The model's late-capture window (0.05 of a ring cycle after half a cycle) is assumed, not measured, so how often a chip meets this is not known.
