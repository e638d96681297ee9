# The wrong injection crossing was never detected

In the logic bench case crossing_wrong, the model's null lies half a ring cycle from the slot to which acquisition aligns the ring, so injection holds the ring on the wrong crossing of stage 1. The logic went on to CAL with bb inverted, ran the trim to its end, set the calibration error, acquired and calibrated once more, and ended in FAIL with crossing_moved never set (model and logic, `python3 -m benches.logic --case crossing_wrong`).

Cause: the check at the end of INJECT took the crossing as right when the TDC slot lay within two slots of the target. Acquisition leaves the ring at the target slot, and injection then moves it to the nearer crossing, which always lies within two slots. The slot cannot tell the crossings apart, because the logic does not know where the null lies. Only bb shows the wrong crossing. The check also compared the slot with the target register rather than with the moved target, so after a move it judged the ring against the old slot.

Fixed. A first CAL failure is now taken as the sign of the wrong crossing: injection is turned off, the phase target moves by four slots and ACQUIRE runs again. A second sign (another CAL failure, or the ring three or more slots from the moved target after INJECT) sets the calibration error and goes to FAIL. The INJECT check now compares with the moved target. crossing_wrong now locks with crossing_moved set and no calibration error, and calibration_null_outside_trim still fails after two CAL runs. The Icarus testbench of the sequence had modelled the wrong crossing as injection that always takes the crossing away from the acquired phase, with bb unchanged. It now holds the ring at the nearer crossing and inverts bb on the wrong one, as the model does, and locks at slot 4 after the move.
