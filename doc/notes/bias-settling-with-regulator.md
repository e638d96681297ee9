# DAC current settled 12 to 15 us after bias_en

With the whole DAC and the regulator as its load, the DAC current at the N = 16 code came within one fine step of its final value 13.4 us after bias_en rose at tt, 14.6 us at slow and 12.2 us at fast (model bench, schematic). The architecture budgets 6 us for BIAS, and with BIAS set to the measured time the model took 22.6, 23.5 and 21.2 us from reset release to LOCKED, against the specification's 20 us.

## Cause

The second step came from the DAC's own fine cells. Each fine unit was a stack of six 1.8/20 um PMOS, 120 um of channel at a few tens of nanoamperes, and such a channel fills in several microseconds. When vbp was driven by an ideal step in an exploratory copy of the bench's settling deck, the DAC current still rose by about 40 fine steps between 4 and 6 us and then drifted for over 15 us. The same channels load vbp, so the bias output also moved a second time.

## Fix

The fine unit is now a stack of three 1/20 um PMOS. This keeps 60 um2 of gate for the MSB matching budget and shortens the channel to 60 um, which is four times faster. The unit's W/L is only 11% larger, but the shorter stack carries about 40% more current, so the fine step grows from 0.033% to 0.043% at tt and reaches 0.058% at fast, against the specification's 0.06%, and the band overlap grows from 0.45 to 0.61 (tuning bench at tt, slow and fast, schematic). The MSB DNL stays at 0.098 LSB under mismatch (dac bench, tt). The bias also has a fast-charge device on vbp (XMFC, a low-threshold PMOS from vbp to ground with its gate on the core's mirror gate vp). It pulls the gate line down from vdd to about a threshold above vp within a few hundred nanoseconds and is cut off in operation, where vbp sits below vp.

## Figures

The figures below come from the model bench's settling deck (ring disabled, N = 16 code of each corner, bias_en rising at 0.2 us), run by hand with the DAC's dump port on vring and the current averaged as the bench does. One fine step is taken as the final current over 4400, which is about 10% smaller than the fine step of the new cell, so the bench will read slightly shorter times. All are schematic.

| Fine unit | Fast charge | tt | slow | fast |
| --- | --- | --- | --- | --- |
| six 1.8/20 um | no | 13.39 us | 14.57 us | not run |
| four 1.2/20 um | no | 6.07 us | not run | not run |
| three 0.9/20 um | no | 3.67 us | not run | not run |
| three 1/20 um | no | 3.84 us | 4.30 us | 3.44 us |
| three 1/20 um | two stacked NMOS diodes | 3.67 us | 4.13 us | 3.24 us |
| three 1/20 um | XMFC | 3.35 us | 3.86 us | 2.89 us |

The bias still starts from 1 us and 10 ns supply ramps with bias_en high at tt, slow and fast: the DAC current reaches its final value within 4 us of the ramp in every case (exploratory decks of the same circuit).

A copy of the model bench whose supply deck carries the DAC's dump port on vring reads a settling of 3.23 us at tt, 3.71 us at slow and 2.77 us at fast, and a lock time of 12.2 us at tt and 11.1 us at fast (model, schematic). At slow N = 12 does not lock for a reason unrelated to the bias (see the note on the stacked replica and the range at slow).

Status: fixed on the schematic, 2.8 to 3.9 us against the 4 us target. The model bench itself fails on this branch, because its supply deck leaves out the DAC's dump port.
