# Injection on the drawn ring

With the extracted ring in every deck, the injection bench at slow and N = 16 read beta = 0.824 against the project's 0.85, and bb read 0 at every trim code, so no trim code was found (`signoff sim signoff/ilcm.toml injection --corner slow --at ratio=16`, extracted ring of commit 71f9760, 20.4 CPU minutes). The loop bench at slow and N = 16 then ended CAL at cycle 42 with the trim held at code 0, and read a spur of -27.74 dBc and a model agreement of 29.65% (extracted ring of commit ccb5c08).

## Cause

The drawn ring carries 14 to 19 fF of wiring on each node where the schematic had 5 fF. Two things follow.

- The switch shares its charge over more capacitance, so it removes less of a phase error in the same pulse.
- The ring needs a higher vring for the same frequency (1.31 V at slow for 800 MHz). The pulse generator's copies of a ring stage, still loaded with the schematic's 5 fF, then run faster against the ring, so the gap from trk_clk to the pulse no longer reaches back to the crossing half a ring period before the null.

## Attempts

Every run is `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N` on the extracted ring, with the injection switch's NMOS and PMOS halves at 10 um each (8 um before) and its local inj_n inverter scaled with them. The trim codes are those at which bb flips. "Above 63" means that bb read 1 at every code, and "below 0" that it read 0.

| Attempt | Copies rd2 to rd4 | Gap capacitors on rd3, rd4 | slow, N = 16 | slow, N = 12 | tt, N = 16 | tt, N = 12 | fast, N = 16 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 5 fF | 18 fF | below 0, beta 0.870 | below 0, beta 1.052 | | | |
| 2 | 11 fF | 18 fF | below 0, beta 0.877 | | | | |
| 3 | 17 fF | 18 fF | below 0, beta 0.904 | | | | |
| 4 | 29 fF | 18 fF | 35, beta 0.891 | | | | |
| 5 | 17 fF | 30 fF | 38, beta 0.905 | above 63, beta 1.091 | 19, beta 0.932 | above 63, beta 0.904 | between 16 and 24, beta 0.918 |
| 6 | 17 fF | 24 fF | 14, beta 0.916 | 45, beta 1.039 | below 0, beta 0.954 | 28, beta 1.003 | below 0, beta 1.018 |
| 7 | 17 fF | 27 fF | 26, beta 0.919 | between 56 and 63, beta 1.053 | between 0 and 8, beta 0.879 | between 40 and 48, beta 0.993 | between 0 and 8, beta 0.940 |

At fast and N = 12 attempts 5 and 7 found bb changing more than once over the coarse trim codes (beta 1.169 in attempt 7), as on the schematic, where the held ring wanders from cycle to cycle (`doc/notes/injection-wander-fast.md`).

The flip moves by about 4 codes for each fF on the gap capacitors, and it lies 31 to about 40 codes higher at N = 12 than at N = 16 (21 to 25 on the schematic). The gap from trk_clk to the pulse is made of two stage copies at vring and of fixed capacitors, while the time that it must span is half a ring period less the null's place in a pulse of fixed width, so the two follow the ratio differently. The pulse generator's chain that the specification's plan gives (pulse start, width and sampler gap as fixed fractions of the ring period) removes that difference, and is not built yet.

## Fix

The injection switch is now 10 um in each half, which holds beta at 0.88 to 1.17 over the corners and ratios. The copies carry 17 fF, as a drawn ring node does, and the gap capacitors 27 fF (attempt 7). With them the injection bench finds the flip at codes 3 to 62 over the corners and ratios, and CAL in the loop bench ends at trims 41 and 1 at tt, 60 and 19 at slow and 29 at fast and N = 12, but runs off code 0 at fast and N = 16 (CI run of commit fa278cc, extracted ring). No value of the gap capacitors leaves both ends room, since about 4 codes a fF would move slow and N = 12 past code 63 before fast and N = 16 clears code 8. The row injection_trim_code misses at four of its six corners and ratios, and CAL at fast and N = 16 fails. Both stay in signoff/pending until the pulse generator's chain follows the ring period.
