# Free-running frequency read from clk_out runs high

Early free-running runs of the exploratory decks read 800.0 MHz from clk_out between 6 and 20 ns, while the ring's own stage-1 crossings gave a period of 1251.5 ps (799.0 MHz) once settled.

Cause: the output buffer's level restorer takes about ten cycles to settle after the ring starts, and its period over that time runs from 1122 to 1251 ps.

Fix: the injection and TDC benches take the free-running frequency from the stage-1 crossings after 25 ns. The loop bench's zero-detuning search still reads clk_out from 5 ns on.
