# TDC samples bunched by the ring's frequency within a reference period

In the CI run of 9151be1 the dnl bench stopped at the fast corner with "10 changes of state around the cycle, 8 expected (a broken arc)", and read 0.307 LSB at slow and 0.355 LSB in mismatch sample 9 at tt, against the specification's 0.3 LSB.

## Cause

The bench places 96 TDC clocks in the six undisturbed slots of 16 reference periods and meant each to fall 1/96 of a ring cycle later in its cycle than the one before. The ring's frequency is not constant between pulses: the pulse generator's delay copies load vring at each reference edge, and the ring runs about 0.2% faster early in the period than late. At fast the phase advanced 0.0143 of a cycle from the first slot to the second and 0.0091 from the fifth to the sixth, against 0.0104 planned, so the last slot of each period fell within 0.001 of a cycle of the first slot of the next. The 96 samples formed 48 near pairs, the bench resolved half as many phases as it counted, and at fast two samples 0.0007 of a cycle (0.9 ps) apart read different words, which tdc_dnl rejects as a broken arc.

## Fix

Each slot now covers its own sixth of the ring cycle and walks through it by 1/96 of a cycle from one reference period to the next. The frequency's movement within the period is the same in every period, so it only shifts each slot's share a little, and the spacing of the sorted phases at slow is 0.0044 to 0.0121 of a cycle (planned 0.0104). The bench also places the clocks from the free ring's frequency over the slots' part of the period rather than over the whole period (800.039 against 800.054 MHz at fast).

## Figures

`signoff sim signoff/ilcm.toml dnl --corner C --samples 0 -j 1` and `--corner tt --samples 10 -j 4`, schematic, with the even phases:

| Run | dnl_lsb | CI run of 9151be1 |
| --- | --- | --- |
| tt | 0.274 | 0.178 |
| slow | 0.324 | 0.307 |
| fast | 0.159 | broken arc |
| samples 1 to 8, 10 | 0.146 to 0.271 | 0.106 to 0.308 |
| sample 9 | 0.355 | 0.355 |

The widest states are 1010 and 0101 in every run, the two states that the edges of stage 1 bound. Only stage 1 carries the transmission-gate injection switch, whose gate and junction capacitance load its nodes and not the others (see the note on the TDC DNL with the transmission-gate switch, where the NMOS switch gave 0.111 LSB at tt). The figure is good to about 0.08 LSB, one sample's share of a state. The design note "TDC states at stage 1 widened by the injection switch" confirms that cause and records the fix.
