# Sense-amplifier flop too slow at long input length

A PMOS input pair at L = 0.5 um resolved 2 mV in 1.3 to 1.5 ns at a 0.54 V common mode, and at the slow corner with 0.8 V it never decided.

Cause: the kit's PMOS threshold rises steeply with length, and at L = 0.5 um the pair carries an eighth of the L = 0.15 um current at the same gate drive.

Fix: the pair is L = 0.18 um with width added to keep the area for offset. The sampler bench gives 0.38 ns at the fast corner.
