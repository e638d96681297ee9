# Zero-detuning search thrown by two fine codes read out of order

The injection bench at tt and N = 16 (`signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16`, schematic, with the transmission-gate injection switch) ended its search at coarse 26 and fine 85, which ran at 808.9 MHz, 1.1% off the target. The run was stopped before its curve finished.

Cause: band 26 read 800.378 MHz at fine 44 and 800.388 MHz at fine 43, because vring still drifts by more than one fine step between runs. The search took the slope of those two codes, which had the wrong sign, and stepped 42 codes the wrong way.

Fix: the search keeps the band's slope when the slope of two near codes has the wrong sign or lies more than a factor of 4 from it. The test of the zero-detuning search replays the codes of that run.
