# Injection curve inside the model bench

The model bench could not run after the DAC gained its dump port, because its supply deck and the injection bench's ring deck still instantiated the DAC without it, and ngspice stopped with too few parameters for the subcircuit. Both decks now tie dump to vring, as the top level does.

In the first runs that measured the injection curve inside the model bench (`signoff sim signoff/ilcm.toml model --corner tt`, schematic), two further faults were found. At N = 12 the code taken from the supply's operating points (coarse 2, fine 86) ran the ring at 585 MHz on the regulator, 2.4% below the target, because those operating points hold the ring at one bias point and do not load the regulator as the running ring does. With the fine code moved once and pinned at its rail, the sweep was taken 377 ps a reference cycle off zero drift. After a search was added, the ring settled about 40 ps after the null, every small move of the reference landed on the late side of it, and the fit of β took the one point 123 ps before the null as the bracket. β read 0.923, while a line through the five late points alone has a slope of −0.899.

With that search, which stopped at coarse 4 and fine 67 reading 599.56 MHz (0.07% slow), the injected ring still settled about 80 ps after the null, held back by about −70 ps a reference cycle, so it ran about 0.35% slow with injection on. Every move of the reference landed after the null and the bench stopped on its own check of points on both sides.

Cause: successive free runs at one code differ by up to 0.3% while the regulator settles, which the note on the ring supply's settling in benches describes.

Fix: the bench searches the band and fine code on the free-running ring (up to six runs, within 0.1%, else the closest run), then reads the drift that a short injected run holds and sets the reference period to match it before the sweep. The sweep moves the reference out and back on both sides of the settled crossing, and the bench fails unless at least two points within 40 ps of the null lie on each side of it.

At the fast corner and N = 16 (`signoff sim signoff/ilcm.toml model --corner fast --out build/model_fast`, schematic, on the revised DAC and regulator) the probe of six edges read a held drift of +11.2 ps a cycle, but in the sweep that followed the ring was held back by 114 to 192 ps at most pulses and never settled near the null, so the bench stopped on the same check. This is the symptom that the note on the ring supply's settling in benches records for the injection bench at the fast corner. The sweep had started from the free-running supply state while the probe had moved the regulator towards the injected load. The probe now runs eight edges and the sweep starts from the state that the probe ended in. It was not enough. In the next fast run the probe read +53.0 ps a cycle, and in the sweep at the matching period the ring was again held back by 100 to 190 ps at most pulses, so with injection on it runs 0.5 to 0.9% faster than the probe showed. This is not fixed.

At the slow corner and N = 12 (same command with `--corner slow --out build/model_slow`, schematic, revised circuits, sweep from the probe's state) the free runs stopped at coarse 0 and fine 98 reading 599.73 MHz. The probe of eight edges read a held drift of −108.7 ps a cycle, and with the reference period set to match it the ring in the sweep still settled about 110 ps after the null, held back by about −60 ps more a cycle. With injection on, the ring there runs about 0.85% slower than free-running, and the drift is still growing after eight edges. The bench stops on its check of points on both sides of the null, so no slow figure is given. This is not fixed, and the cause is not found. The injection bench's own zero-shift figure at slow stays within 0.76 codes, so the difference may lie in the start state of these runs rather than in the ring.

The probe and the model bench's own sweep described here were later replaced by the injection bench's sweep and fit (note "Model bench's injection curve from the injection bench").
