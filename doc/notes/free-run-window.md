# Zero-detuning search read during the ring's start

After the loop deck's ring was started from the other side, the free-running search at tt and ratio 16 chose fine code 98 in band 27, where it had chosen 88 before, and at the slow corner 81 in band 29, where it had chosen 60.

Cause: the search measured the frequency from 5 to 20 ns after the start, while the ring was still settling. At codes 27 and 98 (tt, schematic, exploratory deck with the search's own loads) the 5 to 20 ns window read 801.259 MHz with the old start and 800.092 MHz with the new one, and every later 20 ns window read 800.512 to 800.518 MHz with either start. The early window was off by 0.05 to 0.09%, 4 to 7 fine codes, in a direction set by the start.

Fix: each free run lasts 40 ns and the frequency is read from 20 to 40 ns, which agrees with the later windows within 5 kHz.
