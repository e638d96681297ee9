# Regulator loop gain below 40 dB

The regulator's loop gain at DC is 27 to 35 dB at the corners and codes checked, against the plan's 40 dB (exploratory AC deck on the schematic, with the loop broken at the amplifier's vring input and a resistor with the ring's incremental dV/dI standing in for the running ring). The output impedance at low frequency is still a few ohms at mid band (5.5 ohm, vreg bench, tt), but it rises towards the bottom codes.

Cause: the amplifier's output must sit between the tail of its input pair, which follows vctl, and the top of its PMOS mirror, with a follower's level shift and the pass device's gate voltage in between. At the slow corner's top code and the fast corner's bottom code that window is about 0.5 V, which leaves no room for a cascode, so the amplifier's gain is that of one stage with L = 1 to 2 um. At the bottom codes the DAC's dumped current also feeds vring, which lowers the pass device's current and its transconductance.

Status: not fixed. A second gain stage or a slow auxiliary integrator on the pass gate would raise the DC gain without moving the crossover.
