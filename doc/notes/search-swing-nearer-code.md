# Zero-detuning search ended on the farther of two codes

## Symptom

With the benches' band step at 66 fine codes, the CI run of 3d18829 (fresh clone, empty HOME, 3434 s and 410.3 CPU minutes, extracted ring) read 21.41 ps of edge deviation at fast with N = 12, against 13.74 ps in the CI run of 787661e, and the injection bench at fast with N = 16 stopped on "2 distinct codes, at least 3 needed".

## Cause

The search of the ring decks (benches/ringdeck.py) takes its first fine gain from two bands and the band step. With 66 in place of 80 it ran other codes. At fast with N = 12 zero detuning lies between fine codes 31 (599.856 MHz) and 32 (600.103 MHz) in band 21. The estimate swung between the two, and the search stopped on whichever it held when its steps ran out, here 31, although 32 lies nearer 600 MHz. The loop bench then ran CAL and the loop from 31, CAL ended at trim 54 against 53, and the edge deviation rose to 21.41 ps. At fast with N = 16 the search ended in band 43 with runs at fine 64 and 95 only. Their span passed the injection bench's 24 codes, so it ran no further code, and its fine gain needs three.

## Fix

A fine estimate that does not settle within the search's steps ends on the nearer of the codes it ran. The injection bench widens the band's runs until they span 24 codes and hold three codes. With both (CI run of dfed795, extracted ring) the search ends at fine 32 at fast with N = 12, and the loop reads 13.41 ps there. The injection bench at fast with N = 12 now also gives figures, because its search lands where the held ring settles: beta 1.0651, trim code 56, zero shift 0.067 codes and spread 2.3 ps. At fast with N = 16 it reads beta 0.9474, trim code 41 and spread 6.19 ps.

The edge deviation at fast with N = 12 still follows which of two codes the search picks, because the held ring alternates there (injection_spread, `doc/notes/injection-wander-fast.md`).
