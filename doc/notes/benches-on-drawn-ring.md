# Benches on the drawn ring

Two benches failed to run once the ring's extracted netlist replaced its schematic in every deck.

## Sampler bench

The sampler bench characterises the phase buffer's drive with a deck of one buffer (`phasebuf`), and measures the tdc's flop (`saff`) alone. The extracted ring is one flat subcircuit, so neither subcircuit was defined any more and ngspice stopped with "unknown subckt: xbuffer vring 0 in out phasebuf" (`signoff sim signoff/ilcm.toml sampler --corner fast`, extracted ring). The bench now takes the tdc's cell, which holds the flop with its estimated wire loads, and includes the phase buffer's schematic where the netlist lacks it. The drawn buffers are those devices, as lvs holds them to the schematic. At fast it reads a resolve time of 0.3453 ns, against 0.3454 ns on the schematic ring (`signoff sim signoff/ilcm.toml sampler --corner fast`, commit 5e04227 with the layout of commit 71f9760).

## dnl bench

At slow the dnl bench stopped with "no zero-detuning code within 7 free-running codes" (`signoff sim signoff/ilcm.toml dnl --corner slow --samples 0`, extracted ring, commit 450340c). Its search guesses the first band from the schematic's curve (band 28 for 805 MHz, 1.45% a band) and moves at most two bands a run. The drawn ring needs band 41 for 800 MHz at slow, where a band moves the frequency by about 0.95%, so the search ran out of runs while it was still climbing (bands 28, 30, 32, 34, 36, 38, 40). The guess now comes from the drawn ring's curve (band 41 for 800 MHz, 0.95% a band, a nominal fine step of 0.014%), and a run may move up to four bands. The search then takes 1 to 7 runs on linear rings that span the corners, with offsets of up to 60 MHz from the guess (tests/test_dnl.py). At slow it found band 41 and read dnl_lsb = 0.1151 (commit 29abd88, extracted ring, 8.52 CPU minutes).
