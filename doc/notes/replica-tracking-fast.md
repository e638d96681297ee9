# Fine step above its budget at the fast corner

Through the regulator, the bottom band's fine step is 0.045% of frequency at the fast corner against the plan's 0.035%, and its coarse step 3.1% against 2.8% (`signoff sim signoff/ilcm.toml tuning --corner fast`, schematic). The specification's 0.06% holds. At tt and slow the largest fine steps are 0.033% and 0.027%.

Cause: the replica (one ring PMOS and two ring NMOS as diodes) was matched to the ring's current against its supply at the three corners, but at the cold, fast corner its current rises less steeply with voltage than the ring's near the bottom band. A DAC step then moves vctl, and the ring's frequency, further there. The gain from DAC current to frequency is 1.00 at fast against 0.81 at tt and 0.71 at slow.

Status: not fixed. A larger PMOS share in the replica steepens its curve at cold, and a larger base current lowers the bottom band's step but raises f(0,0) at the slow corner, which is 570 MHz against 600 MHz.
