# Tracking sampler sees only the residual of each injection

The loop at slow and N = 12 settles about 22 codes below the code at which CAL calibrated the sampler, with a sawtooth of 97.6 ps (CI run of 214bf8f, schematic), although CAL and the injection bench agree on the trim (53 and 52). A sampler offset of a few picoseconds is enough to do this, because the sampler reads the ring's phase after the injection has corrected it.

The tracking clock samples the stage-1 crossing that follows the injection null by half a ring period. By then the pulse has removed the fraction beta of the phase error that the ring brought to it, so the sampled crossing moves by only about (1 - beta)/beta of the drift per reference cycle D. In lock, bb changes sign where that residual equals the sampler's offset t_o, so the loop settles at D = beta t_o / (1 - beta) rather than at the beta t_o that the architecture's budget assumes. At beta = 0.97 each picosecond of offset costs about 32 ps of drift a cycle, and the sawtooth's peak to peak equals that drift. Trim steps of 1.2 to 1.7 ps, the difference between the CAL deck and the whole deck, and the search's code error all enter at that gain.

The crossings were measured on study decks under `build/study` (refbuf, pulsegen, bias, DAC, regulator, ring, TDC and output buffer, as on the injection bench, with fixed codes and trim, injection on, 14 reference cycles, schematic). D is the ramp of the output edges against the ideal grid over one cycle.

| Corner, N, trim | Codes | D (ps a cycle) | Crossing before the pulse (ps from its start) | Sampled crossing after the pulse (ps from trk_clk) | bb in the last cycles |
| --- | --- | --- | --- | --- | --- |
| slow, 12, 53 | 5, 71 | -14 | -333 | 116 | 0 |
| slow, 12, 53 | 5, 49 | +95 | -216 | 123 | 1, then 0 from cycle 12 |
| tt, 12, 33 | 8, 38 | -28 | -395 | 68 | 0 |
| tt, 12, 33 | 7, 78 | +114 | -189 | 123 | 1 |

The whole loop deck shows the same. A copy of the loop bench's whole deck at fast and N = 12 (trim 2 from CAL, the fine code falling one code a cycle from 51 to 29 and then dithering at 29 and 30), run for 36 reference cycles with the sampler's nodes recorded, puts the sampled crossing 65 ps after trk_clk in the first cycles (fine 51 to 48) and 70 ps after it at fine 29, and bb changes sign at 70 ps. The 20 codes between them are about 75 ps a cycle of drift at 112 kHz a code, and they moved the sampled crossing by 5 ps.

At slow, 109 ps a cycle more drift moves the crossing before the pulse by 117 ps and the sampled one by 7 ps. At tt the sampled crossing moves 55 ps for 142 ps a cycle, because beta falls to about 0.7 that far from zero detuning. The CI run's sawtooths follow the same order: 17.9 ps at beta 0.898 (tt, 16), 20.4 and 37.1 ps at 0.955 and 0.966 (fast and slow, 16), 54.5 and 97.6 ps at 0.994 and 0.978 (fast and slow, 12).

Fix, proposed: sample the crossing half a ring period before the null, which carries the whole error, so that the sampler's gain is about 1/beta at every corner. The vring-supplied delay must then move from the tracking clock's path into the injection pulse's path (the pulse follows the reference edge by the delay chain, and trk_clk follows it by a fixed delay and the trim). Lowering beta towards 0.85 raises the present sampler's gain as well, but the corners spread beta from 0.90 to 0.99, so it cannot be held near 0.85 everywhere.

The note on the tracking clock ahead of the injection pulse describes a pulse generator drawn this way and its gain on study decks (0.89 to 0.97 over tt, slow and fast at N = 12, against 0.067 at tt and 0.020 at slow). With it in the loop bench, the loop settles within 0.3 codes of the zero-detuning code at every corner and ratio, and the edge deviation is 6.26 to 15.17 ps at tt and slow and 14.71 ps at fast and N = 16, but 28.29 ps at fast and N = 12 (loop bench, schematic, figures and runs in that note).
