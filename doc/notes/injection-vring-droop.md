# vring around an injection pulse at the slow corner

The injection bench reads beta = 0.707 at the slow corner and N = 16 against the project's 0.85, and the regulator was suspected of letting vring sag while stage 1 is shorted.

The correction-curve deck of that bench run (slow, N = 16, 14 reference edges with injection on) was run again by hand with the current bias, DAC and regulator, and with vring and the replica node recorded. After the first pulse, vring stays within 0.62 mV of its level before each pulse, and that excursion is the ring's own ripple: its peak falls either 0.7 to 0.9 ns or 14 ns after the pulse, not during it. Averaged over 5 to 15 ns after each pulse, vring sits 0.06 to 0.12 mV above its level before the pulse. Taken through the model's ring gain at tt (2263 MHz/V), vring's excursion in the 15 ns after a pulse moves the phase by between -3.0 and +1.8 ps, much less than the 14 ps that separates a correction of 0.85 from one of 0.707 on a 100 ps error. These are schematic figures from an exploratory deck.

The vreg bench gives vring's impedance a peak of 24.1 ohm at slow and 18.7 ohm at tt (schematic), inside the 30 to 45 ohm budget.

Status: the regulator is not the cause of the low beta at the slow corner, so the regulator was not changed for it. The injection switch or the pulse width at slow remain the candidates, and they were not examined here.
