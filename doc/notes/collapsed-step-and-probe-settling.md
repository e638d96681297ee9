# Collapsed time step in the model bench and an unsettled probe in the injection bench

Two benches stopped on runs made after the zero-detuning search began reading free runs over a whole reference cycle (schematic, `signoff sim signoff/ilcm.toml model --corner slow` and `injection --corner fast --at ratio=16`).

At the slow corner the model bench's injection sweep at N = 12 stopped with "Timestep too small" at 251.75 ns, on a reference edge, with ngspice naming the inj_en source. Nothing in the deck was wrong: the same deck with its largest step cut from 33.3 ps to 26.6 ps ran through in 49 s. The ngspice runner now runs a deck whose step has collapsed once more with its largest step at 0.8 of the first, and fails if that run stops as well. The bench then read rj_ps 5.33 ps and lock_time_us 14.36 us at slow, and logged the second run.

At the fast corner and N = 16 the injection bench's probe stopped because its last two corrections differed by 2.8 ps after eight pulses (-21.6, -4.7, 1.3, 5.4, 10.0, 7.3 and 10.1 ps), against 2 ps. The regulator was still following the injected load, which takes about 200 ns at some corners. A probe that has not settled is now run again from the state that it ended in, at most three times. The bench then read beta 0.967, trim code 11 and a zero shift of 0.134 codes there.
