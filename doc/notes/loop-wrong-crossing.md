# Loop bench started on the wrong injection crossing

On the regulated supply with the 6-bit trim, CAL on the injection deck read bb slow in every cycle and stepped the trim up from 32 to 54 in 24 cycles without a sign change (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16`, schematic). The logic traced TDC slot 5 in every cycle.

Cause: the bench placed the first reference edge so that the rising zero crossing of stage 1 (p1 - n1) fell in the injection pulse. Injection holds the ring on either crossing, and with phase target 0 the logic's crossing check accepts slots 6, 7, 0, 1 and 2 only. On the rising crossing bb has the opposite sign, so CAL and the tracking integrator both step away from the null.

The trim direction itself is as the logic expects. In an exploratory run of the injection deck at tt (codes 22 and 72), trk_clk rose 863.5, 925.9 and 971.4 ps after the pulse start at trims 0, 32 and 63, so a higher trim delays the sampler and trim_invert stays 0.

Fix: the bench places the falling crossing in the pulse (slot 1). CAL then ended after four sign changes at cycle 21 with trim 21, against trim_code 22 from the injection bench at the same corner and ratio.

With the pulse generator that clocks the sampler ahead of the pulse, the pulse comes about half a ring period later, so the rising crossing sits in the pulse at slot 1 and the sampler's inputs are crossed. The loop and injection benches now place the rising crossing in the pulse from a timing run of the same deck.

Note that before that change the injection bench started its reference at a fixed time and did not choose the crossing. At tt and N = 16 it took the rising one (bb high at every trim from 22 up), and its flip code still agrees with CAL within one code there. At other corners its trim_code could come from either crossing.
