# Lock sequence and detection rules

The logic today runs the manual, acquire and track modes of the register map. The sequencer that takes the IP from reset to a locked clock is the next part to be built. Its states and their codes are reserved in the logic (BIAS, RING, SEARCH, ACQUIRE, INJECT, CAL, LOCKED and FAIL), and the rules below are part of its description, so that each is built and tested with it.

## Normal sequence

After reset the bias starts, then the ring runs at codes 32 and 64, and a successive-approximation search over the six coarse bits picks a band from the count plus the TDC fraction over W reference cycles. ACQUIRE closes the phase loop with injection off. INJECT turns injection on, and the bang-bang integrator takes over the fine code. CAL trims the tracking sampler, and LOCKED raises out_en.

## Rules

| Rule | Reason |
| --- | --- |
| BIAS lasts until vbp is within one fine step of its final value, as measured on the bias bench with the whole DAC as its load, and the model's lock time uses that figure. A fast-charge path on vbp is needed if this exceeds about 1 us. | vbp carries the gate of the whole DAC (0.24 nF in the schematic), and in exploratory runs of the first bias (before its reference was resized for the DAC full scale) it took 4.4 to 5.8 us to settle within 1 mV. |
| After injection has settled in INJECT, the TDC state shows which crossing of stage 1 the ring took. On the wrong crossing the logic turns injection off, moves the phase target by four TDC steps and acquires again. Both crossings are test cases. | Shorting stage 1 makes its two nodes equal, so the ring locks on either crossing, four TDC steps apart. On the wrong one bb has the opposite sign and tracking drives the fine code away. |
| The lock detector and CAL compare 80 × coarse + fine, never the fine code alone. | A band hop moves the fine code by 80 with no change of frequency. |
| out_en drops only on loss of lock, a ratio write or reset, never on a band hop. The band-hop test requires an unbroken clk_out. | The SoC must keep its clock through the drift that band hops follow. |
| ACQUIRE stores the zero-detuning code as the mean fine code over 128 cycles after the phase error has settled within 1 LSB, not over the settling itself. | A mean taken while the phase still moves by 1 to 2 LSB is 6.5 to 13 ps a reference cycle off, which the trim would then hold as detuning. |
| The change of the tracking sampler's offset over temperature at a fixed trim must fit the edge-deviation budget. Runs keep the trim found at -40 °C when running at 125 °C, and the reverse. | The trim is found once, at start-up, and the chip may then warm by 165 K while locked. |
