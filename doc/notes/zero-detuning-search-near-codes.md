# Zero-detuning search thrown by the slope of two near codes

The free-running search that the loop and injection benches share ended at coarse 8 and fine 0 at tt and N = 12 in the CI run of 214bf8f (schematic), at 593.881 MHz, 1.0% below the target. Every figure of that corner that rests on the code was thrown with it: CAL calibrated the sampler at a ring running 1% slow and kept trim 33, the loop then held the ring detuned (114.4 ps of edge deviation, -23.4 dBc), and the injection bench read beta 0.697 and a zero shift of 3.21 codes.

Cause: the search took the local slope of fine codes 42 and 40 (600.248 and 600.182 MHz), 33 kHz a code against the band's 126 kHz. Two codes apart, that slope is set by the measurement's own scatter, because each free run reads the frequency over only 12 ns while vring still settles. The slope lay inside the accepted factor of 4 of the band's slope, so it was kept. The final rerun of fine 55 then moved by 71 kHz, and dividing the remaining 2.9 MHz by 33 kHz a code put the code 90 codes lower, clipped to fine 0. The runs around it (599.305 MHz at fine 34, 600.182 MHz at fine 40) place the zero-detuning code at fine 38.

Check: a copy of the repository under `build/benchcopy` whose search keeps the band's slope unless the two codes lie at least 8 codes apart (one changed line in the search) found coarse 8 and fine 38 at 600.015 MHz with 113.7 kHz a code, read beta 0.9656 on the same correction-curve deck, and CAL ended with trim 14 (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12 --out build/sim-loop-tt12`, run in that copy, schematic). Its loop figures are in the note on edge deviation at N = 12.

Status: not fixed in the bench. The search's slope guard must ignore the slope of two codes that lie closer than the scatter allows (about 8 codes), or fit one slope to every run of the band.
