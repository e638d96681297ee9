# TDC states at stage 1 widened by the injection switch

The dnl bench of fca8fc2 read 0.274 LSB at tt, 0.324 LSB at slow and 0.355 LSB in mismatch sample 9, against the specification's 0.3 LSB. The widest states were 1010 and 0101 in every run.

## Cause

The dnl bench now also prints the spacing of the zero crossings of each buffer A pair (pa1 - na1 to pa4 - na4) over the same part of each reference period as the TDC samples. This is the DNL that ideal comparators would give, so it holds the ring's and the phase buffers' share and none of the samplers' or the sample grid's. Each gap is named by the crossing that ends it.

| Run | stage 1 | stage 2 | stage 3 | stage 4 |
| --- | --- | --- | --- | --- |
| tt | +0.151, +0.156 | -0.042, -0.044 | -0.051, -0.055 | -0.058, -0.058 |
| slow | +0.179, +0.185 | -0.073, -0.073 | -0.029, -0.031 | -0.079, -0.078 |

The figures are in LSB, rising and falling crossing, from the schematic (`signoff sim signoff/ilcm.toml dnl --corner C --samples 0 -j 1` on the ring of main). The gap that ends at a stage-1 crossing is the delay of stage 1, and it is the only long one. Its excess matches the load of the transmission-gate switch, which only p1 and n1 carry. With copies of the switch, held off, on stages 2 to 4 (attempt 1 below) every gap lies within 0.006 LSB of the mean at tt and 0.003 LSB at slow, which confirms the cause. The TDC's own figure lies 0.06 to 0.14 LSB above the crossing figure in every nominal run. That is the resolution of 96 samples (12 a state), not an offset of the samplers, because it falls to 0.05 to 0.075 LSB when the crossings are even.

Under mismatch the crossing spacing moves by a further 0.1 to 0.2 LSB, most of it as a difference between the rising and the falling gap of one stage (sample 1: +0.331 and +0.216 at stage 1, -0.202 and -0.021 at stage 3). In sample 9, whose state 0101 read +0.355 LSB on main, the stage-1 falling gap is +0.256 and the stage-4 falling gap -0.192, so its worst states come from the ring and its buffers as well. The ring and its buffers cause this spread, not the TDC's samplers. The buffer A difference crosses zero at about 6.7 mV/ps at tt, so a sampler offset of 10 mV moves a boundary by 1.5 ps (0.01 LSB).

## Attempts

Every figure is from the schematic. "Crossing" is the crossing spacing above and "TDC" the bench's dnl_lsb. The command is `signoff sim signoff/ilcm.toml dnl --corner C --samples 0 -j 1` at each corner and `--corner tt --samples 10 -j 2` for the mismatch samples. The other rows come from `signoff sim signoff/ilcm.toml tuning --corner slow` and `signoff sim signoff/ilcm.toml injection --corner C --at ratio=12`. Attempts 1 to 3 were run from copies of the project with only the listed change, and the bench's zero-detuning guess moved to the slower ring's bands in attempts 1 and 2.

| Attempt | Change | TDC tt | TDC slow | TDC fast | Samples (TDC) | Other rows |
| --- | --- | --- | --- | --- | --- | --- |
| none | ring of main | 0.274 (crossing 0.156) | 0.324 (crossing 0.185) | 0.159 | 0.146 to 0.355 (fca8fc2) | |
| none, finer bench | ring and TDC of main with 24 sampled periods | 0.246 (crossing 0.156) | 0.294 (crossing 0.185) | not run | not run | |
| 1 | an 8 um NMOS and an 8 um PMOS across p and n of stages 2, 3 and 4, held off as the switch is between pulses | 0.066 (crossing 0.006) | 0.075 (crossing 0.003) | 0.053 | not run | ring 14% slower at a given code; tuning at slow f_max 920.3 MHz (met, against the plan's 1000), f_min 458.6, overlap 0.466, fine step 0.0298%; injection at slow and N = 12: beta 0.959, zero_shift 0.052, and no trim code, because bb reads 1 at every code from 0 to 63 |
| 2 | the same copies at 4 um | 0.151 (crossing 0.073) | 0.169 (crossing 0.084) | not run | not run | injection at slow and N = 12: no trim code, bb reads 1 at every code |
| 3 | the hold devices moved from p1 and n2 to p2 and n3, with no hold or dummy hold on stage 1 | 0.186 (crossing 0.123) | 0.270 (crossing 0.147) | not run | not run | ring 1.25% faster; injection trim code 8 at tt and N = 12 (17 on main) and 44 at slow and N = 12 (52 on main); fast at N = 16 (11 on main) was not run |
| 4 | the stage-1 flop of the TDC clocked through a 1.1 kohm poly resistor, 16.9 ps late at tt, 20.8 at slow and 13.6 at fast | 0.163 | 0.157 | 0.138 | 0.073 to 0.314 (sample 9, crossing 0.256), 16 sampled periods | ring unchanged |
| 4, finer bench | attempt 4 with 24 sampled periods (144 samples, 18 a state) instead of 16 | 0.133 | 0.150 | 0.069 | 0.062 to 0.226 (sample 9) | ring unchanged; 3.4 to 4.2 CPU minutes a run against 2.6 to 3.6 |

The tracking sampler's trim code moved by 8 to 9 codes with attempt 3, which made the ring only 1.25% faster, and the codes of main span 11 to 52 of the allowed 8 to 55. Any change of the ring's load therefore moves a trim row out of range unless the tracking clock's delay in the pulse generator is moved with it. In a study copy with attempt 1 and the same switch copies on the two ring-stage copies of the tracking clock's delay (rd2, rd3), the trim code at slow and N = 12 came back to 60, still above 55. The rest of the re-centring belongs to the tracking clock's delay in the pulse generator.

## Fix

Attempt 4 is kept, with the finer bench. The finer bench alone reads 0.03 LSB lower on the ring and TDC of main, and the skew takes the rest. The ring is unchanged, so the tuning, injection and loop rows are not moved by it. The stage-1 flop decides later by about 0.1 LSB, which moves both stage-1 boundaries earlier in the ring cycle. The long states 1010 and 0101 lose that time and the states 0100 and 1011 after them gain it. The compensation is a fixed time, so at N = 12 (208 ps LSB) it covers about 0.09 LSB of the 0.16 LSB excess. Attempt 1 is the cleaner fix, because it removes the excess at every ratio and corner. It needs the tracking clock's trim to be re-centred and costs 14% of the ring's top frequency, and the resistor in the TDC must then be removed.

The delays of attempt 4 were read on a deck of the TDC alone, as the fall of the flops' inner clock after a 60 ps clock edge through 100 ohm (0.108, 0.133 and 0.087 LSB at 800 MHz). The crossing figure stays at 0.156 LSB at tt with attempt 4, because the skew acts inside the flop and not on the buffer outputs. The gain at N = 12 is an estimate, since the bench runs at N = 16 only.

## Open points

At tt the state 1101 reads 0.07 to 0.1 LSB shorter in the TDC than in the crossing spacing in every run on the ring of main, with 16 and with 24 sampled periods, while the rings of attempts 1 to 3 do not show it. The cause has not been found. It sets the worst state of the finer bench at tt (-0.133).


## With the tracking clock ahead of the pulse

The fix was run again on the pulse generator that clocks the sampler ahead of the pulse, after the dnl bench was changed to look for the tracking clock's edge before each pulse (commit edde422, schematic): 0.1133 LSB at tt, 0.1624 at slow and 0.1424 at fast (`signoff sim signoff/ilcm.toml dnl --corner C --samples 0 -j 1`), and 0.1059 to 0.2171 LSB over the ten mismatch samples, the worst in sample 2 (`--corner tt --samples 10 -j 3`).
