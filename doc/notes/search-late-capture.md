# A late count capture at the edge of a search window

The band search adds the raw phase increments of a window modulo 256, so that a count captured one ring cycle late in the middle of a window adds 8 eighths and then takes them back. A late capture on the sample just before the window, or on its last sample, was not taken back and moved the trial by a whole count (8 eighths).

This was met twice in the logic bench (model and logic, `python3 -m benches.logic`):

- In top_band_slow_gain (slow-corner tuning, 800 MHz at 0.4 of the way from band 62 to band 63), after the logic registered its inputs, the sample before the band 62 window was captured late. Band 62 measured 14 eighths from the target instead of about 6, band 63 measured 9, and the search chose band 63, one band off. The ring still locked, at fine code 17 of band 63.
- In the first search_ends_on_band_63 (800 MHz 0.2% above band 63 at fine 64), the last sample of the band 63 window was late, so band 63 was judged too fast and the search ended on the choice between bands 62 and 63 instead of keeping every trial. That case was moved to 0.45% above the band, more than one count. The 0.2% target is kept as its own case, search_ends_on_band_63_near.

Fixed. Each increment of a window is now chained to the corrected increment before it, to the nearest whole count, and the counts taken off are summed. That sum removes a late capture at the last sample. When the sample before the window was late, the chain slips on almost every increment, and a sum beyond ±W/2 marks the first increment as the wrong one. The correction is added with the last increment, so a trial still takes W + 4 cycles. top_band_slow_gain now chooses band 62, and both band 63 cases pass.

In an exploratory sweep of the same case with the model's late-capture window widened to 0.1 of a ring cycle and its position stepped over 16 values from 0 to 15/16 of a cycle (model and logic, a script under build/), the new logic chose band 62 at every position, and the previous logic chose band 63 at two of them (8/16 and 11/16). Those two positions are now the logic bench cases top_band_late_capture_8_of_16 and top_band_late_capture_11_of_16, which fail on the previous logic. The model's late-capture window is assumed, not measured, so how often a chip meets this is not known.
