# Sampler trim codes out of order

The first trim had a range of only 20 ps, code 0 was slower than code 1, and code 7 slower than code 8.

Cause: the trim capacitors sat on a falling node where they barely inverted, PMOS switches left their bottom plates floating above the supply, and the MSB capacitor loaded its minimum-size input inverter.

Fix: NMOS capacitors on a node that rises at the sampling edge, each channel driven directly by its own trim input inverter sized by bit weight. In exploratory decks of the pulse generator (run outside the repository) the trim is monotonic at every corner, 62 to 99 ps in 3.7 to 7.4 ps steps.
