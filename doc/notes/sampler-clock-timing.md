# Tracking sampler clocked far from the injection null

In the first closed loop the tracking clock rose 565 ps after the injection pulse, and bb read "fast" while the ring was slow, so the bang-bang loop settled far from zero detuning with edges deviating by 106 ps peak to peak.

Cause: the replica path behind the pulse generator ran through an edge detector, a latch and the trim stage, nine gates in all, and the sampler's clock inverter was small for the 80 fF that it drives.

Fix, in part: the set path drives the trim stage directly and the latch only holds it, the sampler clock driver and the sampler's own clock inverter are stronger. The clock now rises 418 ps after the pulse. A trial at 490 ps was worse (lock lost at ratio 16), and the remaining offset is taken up by the loop bench's trim search, which stands in for calibration until CAL is built.
