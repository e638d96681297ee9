# Regulator ringing on a fine step

With the error amplifier's mirror at W = 64 um, L = 2 um and a 30 kohm load above the integrator's zero, a 16 LSB fine step at codes 32,64 overshot by 23.5% on vring and took 17.5 ns to stay within 10% of its final value (`signoff sim signoff/ilcm.toml vreg --corner tt`, schematic).

Cause: the mirror's gate capacitance and the amplifier's output node put two poles between 70 and 110 MHz, close to the loop's 45 MHz crossover, which left about 40 degrees of phase margin at mid band (exploratory AC deck).

Fix: the mirror is W = 32 um, L = 1 um and the resistor 25 kohm. The same run then gives 9.2 ns and 2.6% overshoot, and the fast corner 8.1 ns and 3.5%. The shorter mirror costs about 2 dB of loop gain at DC, see the note on the regulator's loop gain.

Still open: at the slow corner the step settles in 13.8 ns with no overshoot (`signoff sim signoff/ilcm.toml vreg --corner slow`), against the 10 ns budget. The cause is not found yet. The exploratory AC deck gives the slow corner's top code more phase margin than tt (68 against 55 degrees) at a lower crossover, so an overdamped loop at mid band or a slower replica node are the candidates.

With the DAC's three-device fine cells and the stacked replica NMOS, the same bench gives 8.6 ns at tt, 13.3 ns at slow and 7.3 ns at fast, and vring's impedance peaks at 18.7, 24.1 and 15.8 ohm (`signoff sim signoff/ilcm.toml vreg --corner CORNER`, schematic). The slow corner's step is still outside the budget.
