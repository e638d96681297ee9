# The wrong injection crossing is never detected

In the logic bench case crossing_wrong, the model's null lies half a ring cycle from the slot to which acquisition aligns the ring, so injection holds the ring on the wrong crossing of stage 1. The logic went on to CAL with bb inverted, ran the trim to its end, set the calibration error, acquired and calibrated once more, and ended in FAIL with crossing_moved never set (model and logic, `python3 -m benches.logic --case crossing_wrong`).

Cause: the check at the end of INJECT takes the crossing as right when the TDC slot lies within two slots of the target. Acquisition leaves the ring at the target slot, and injection then moves it to the nearer crossing, which always lies within two slots. The slot after INJECT is therefore always accepted, and the wrong crossing shows only through bb (the trim or the fine code running to an end).

Not fixed. One way is to treat a first calibration error as a sign of the wrong crossing, move the target by four slots and acquire again before FAIL, which then needs one more CAL before FAIL when the null lies outside the trim range.
