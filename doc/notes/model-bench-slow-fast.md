# Model bench stops at the slow and fast corners

In the CI run of commit 214bf8f the model bench gave rj_ps 6.97 ps and lock_time_us 14.46 us at tt, but stopped with an error at the other two corners, so lock_time and random_jitter are not measured there.

At the slow corner the injection sweep at N = 12 placed every crossing between 394 and 490 ps after the pulse start, all on one side of the null, and the curve fit stopped with "1 points within the span before the null, at least 2 needed". The injected ring held a drift that the sweep's free runs did not predict, the case that the note on the injection curve in the model bench describes for the earlier regulator.

At the fast corner the band map stopped with "vring does not rise with the code": the operating points of the codes that the bench maps, through the DAC and the regulator at its DC solution, did not rise monotonically, after the fine cells became four devices in series and the base cell 104 devices.

Status: not fixed. The sweep must place points on both sides of the null from the drift that the injected probe measures, and the band map must either solve each code's operating point from the same start or take the DAC bit currents as the tuning bench does.
