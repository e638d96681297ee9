# Lock time over the specification's 20 us with the measured bias settling

The model bench puts vbp's settling, with the regulator and the whole DAC as load, at 13.4 us at tt, and the lock time at 22.6 us, over the specification's 20 us.

Cause: the logic takes 413 to 436 cycles (8.3 to 8.7 us) from the end of BIAS to LOCKED at N = 12 to 16 (model and logic, logic bench case lock_from_reset), so BIAS may take at most 11.2 us. Every state but ACQUIRE has a length set by a rule of the sequence (RING 8, six search trials of W + 4, the settled 32 and the 128-cycle mean, INJECT 16, the 32-cycle lock block). The PI loop's pull-in from fine code 64 takes another 66 to 89 cycles of ACQUIRE.

Not fixed in the logic. Ending CAL on the cycle that counts the fourth sign change and TRACK on the cycle that ends the qualifying block would save one cycle each. Both were built and passed the logic bench, but an exploratory synthesis at the slow corner (Yosys with abc and the ss_100C_1v60 Liberty, OpenROAD repair_design with no placement) gave -1.56 ns between registers for the TRACK change and -0.38 ns from bb to the trim for both together, so they were taken back. No other wait can be cut without dropping a rule. The fast-charge path on vbp must bring the bias settling below 11.2 us. A preset of the fine code from the two bands that the search measured last could shorten the pull-in, but it has not been built.
