# Random jitter estimate over the limit from ring supply noise

The model bench estimated 10.3 ps rms of random jitter from 10 kHz to 25 MHz at tt and 13.8 ps at the fast corner (N = 12), against the specification's 10 ps. At tt, 10.0 ps of it came from noise on vring, 2.4 ps from the ring's own devices and well under 1 ps from the reference path and the output buffer. The slow corner met the row at 8.1 ps. These are estimates from simulated sensitivities and device noise (model bench, `signoff sim signoff/ilcm.toml model --corner CORNER`, schematic).

## Cause

The ring's frequency moves by 1.7 to 3.1 GHz/V of vring over the corners, and the injection corrects the phase only once a reference cycle, so vring noise between about 0.3 and 5 MHz accumulates for a whole reference cycle before each correction. Above 1 MHz the largest source was the flicker noise of the regulator's replica NMOS (XMRN, 0.84/0.3), which sets vctl and so vring. Below 1 MHz the beta multiplier core (XM1 to XM4 of the bias) adds about as much.

## Attempts

The vring noise of each attempt was taken from the model bench's supply noise deck at tt (N = 12 code, bias, DAC and regulator devices only), run by hand with the DAC's dump port on vring. All decks use the DAC with three-device fine cells (see the note on bias settling). Figures are schematic.

| Attempt | vring noise at 100 kHz | at 1 MHz | at 5 MHz | Kept |
| --- | --- | --- | --- | --- |
| none | 209 nV/√Hz | 79 nV/√Hz | 26 nV/√Hz | |
| replica NMOS as 4 in series by 4 in parallel (16 times the gate area, same W/L) | 179 nV/√Hz | 67 nV/√Hz | 18 nV/√Hz | yes |
| also the bias core as two devices in series at twice the multiplicity (4 times the gate area) | 139 nV/√Hz | 40 nV/√Hz | 18 nV/√Hz | no |

The larger replica lowers its own share at 1 MHz from 41 to 12 nV/√Hz. It also raises the replica's voltage at low current (body effect of the upper devices), so f(0,0) rises to 563 MHz at tt and 596 MHz at slow (tuning bench, schematic), close to the specification's 600 MHz, and the model no longer reaches 600 MHz at slow (see the note on the stacked replica and the range at slow).

The larger bias core was dropped. Its series PMOS mirror raised the DAC current by 15 to 20%, and its larger gate load slowed the DAC current's settling after bias_en to 4.33 us at tt and 5.71 us at slow (against 3.35 and 3.86 us), which undoes the bias settling fix.

With the larger replica (and the bias settling fix), a copy of the model bench whose supply deck carries the DAC's dump port on vring estimates 7.04 ps rms at tt, 8.92 ps at fast and 5.58 ps at slow (N = 16 at tt and fast, of which 6.8 and 8.7 ps come from vring). These are model estimates on the schematic.

Status: not fixed to the 7 ps aim at the fast corner, though below the specification's 10 ps at tt and fast. The bias core now sets most of the vring noise below 1 MHz. A low-pass on the DAC gate line would remove it, but only with a time constant that again lengthens the bias settling.
