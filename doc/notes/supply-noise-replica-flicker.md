# Random jitter estimate over the limit from ring supply noise

The model bench estimates 10.3 ps rms of random jitter from 10 kHz to 25 MHz at tt and 13.8 ps at the fast corner (N = 12), against the specification's 10 ps. At tt, 10.0 ps of it comes from noise on vring, 2.4 ps from the ring's own devices and well under 1 ps from the reference path and the output buffer. The slow corner meets the row at 8.1 ps. These are estimates from simulated sensitivities and device noise (model bench, `signoff sim signoff/ilcm.toml model --corner CORNER`, schematic).

Cause: the ring's frequency moves by 1.7 to 3.1 GHz/V of vring over the corners, and the injection corrects the phase only once a reference cycle, so vring noise between about 0.3 and 5 MHz accumulates for a whole reference cycle before each correction and the tracking loop is too slow to follow it. Above 1 MHz the largest source is the flicker noise of the regulator's replica NMOS (XMRN, 0.84/0.3), which sets vctl and so vring. Below 1 MHz the beta multiplier core (XM1, XM3, XM4) adds about as much.

Status: not fixed. The replica and the bias core are in circuits/vreg.sp and circuits/bias.sp. A replica of larger gate area at the same W/L, or a low-pass on vctl slow enough to matter at 1 MHz but fast enough for a fine step within half a reference cycle, would lower this source.
