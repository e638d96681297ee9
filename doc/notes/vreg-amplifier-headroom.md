# Regulator amplifier out of headroom at the top code

In the first regulator, vring sat at 1.55 V at codes 63,127 (tt) while the replica asked for 1.35 V. The error amplifier had no gain there.

Cause: the amplifier's NMOS input pair and PMOS mirror load used the kit's standard devices. At an input of 1.35 V the tail sat at 0.48 V, and the diode-connected PMOS load took 1.3 V from the supply, so both input devices were in triode.

Fix: the input pair and the mirror load are low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt), and the mirror is wide enough to stay saturated with 0.35 V across it. The operating point at the top code then holds vring within a few millivolts of vctl.
