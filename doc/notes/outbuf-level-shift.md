# Output buffer level shifter dead at low vring

An NMOS-input cross-coupled level shifter from the 0 to vring swing of the phase buffers did nothing at vring = 0.7 V, and the first AC-coupled version gave duty cycles of 44% and then 53 to 59%.

Cause: the kit's NMOS gives about 3 uA/um at 0.7 V of gate drive. Biasing each input inverter from its own output followed the input's duty cycle, and a MOS pseudo-resistor rectified the swing.

Fix: each phase goes through a 35 fF MIM capacitor into an inverter held at its switching point through a 40 kOhm poly resistor from a copy inverter, and a weak cross-coupled pair aligns the two phases. In exploratory decks of the output buffer (run outside the repository) the duty cycle is 49.4 to 51.2% over the corners and vring from 0.7 to 1.45 V.
