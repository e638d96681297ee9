# Zero-detuning search read band 0 before vring had fallen

The loop bench at tt and N = 12 stopped in its zero-detuning search with "600 MHz lies outside bands 0 to 63 at fine code 64" (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12`, schematic). After band 48 (1053.8 MHz), band 0 at fine code 64 read 862.3 MHz and, run again, 689.6 MHz, with vring still falling 23.4 mV over the 12 ns window.

Cause: the search reran a code only once after a large jump. On a jump down, the regulator's PMOS pass device can only stop sourcing current, so vring falls only as fast as the ring's own current discharges its decoupling. In an exploratory run of the same deck, band 0 at fine code 0 read 624.4, 553.6, 543.2, 541.2, 540.4 and 539.9 MHz in six runs of 27 ns, each started where the last ended, with vring moving 17.9, 5.3, 1.1, 0.8, 0.7 and 0.6 mV over the window. So 600 MHz lies well inside band 0 at tt.

Fix: the search in the ring deck runs a code again while vring moves by more than 3 mV over the window, at most four times in all. In the loop bench's runs at tt and fast with N = 16, no code met that limit after its runs, so their searches are unchanged. At slow and N = 16 band 20 moved 6.3 mV in its second run and will now run a third time, so the slow figures in the README come from the search before this change.
