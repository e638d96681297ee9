# Faster ring-deck search moved the loop at fast, N = 12

The search of the ring decks was changed to start every free run from the state that the settled runs point to, which cut a search from 10 to 17 free runs to 9 or 10 (Cost of the zero-detuning search and the injection bench). At fast and N = 12 it found fine code 44 of band 12 where the old search found 43. The target lies almost midway between the two (87 kHz above and 89 kHz below, at 187.7 kHz a code), so both are right to half a step.

In the CI run of 9d2324c (fresh clone, schematic) the loop bench at fast and N = 12 then read model_agreement at 25.15% against 20, and edge_dev_pp_ps at 38.60 ps against 30.18 ps at code 43 (CI run of 22e2e48). The other five loop runs stayed within their rows. The loop's correction curve at code 44 gave the model a beta of 5.125, and the transistor step response moved between 0.83 and 1.15 of the step from cycle to cycle.

Cause: at the fast corner the ring held by the pulse moves by up to 24 ps from one reference cycle to the next near zero drift (Injection wander at the fast corner). Which of two neighbouring codes the search ends on then decides whether the curve and the step response are read through that wander, so the agreement row at fast, N = 12 holds only at code 43. The faster search is not wrong there, but it exposes a row that has no margin.

Fix: the ring-deck search (benches/ringdeck.py) and the injection bench's use of it are back at their earlier form, so the loop and injection benches run the decks of the CI run of 22e2e48 again. Their timing decks, CAL, curve and whole deck are the same decks as there (the loop bench's two worker processes change only when each deck runs), so their figures are those of that run. The faster search can come back once the injection at fast no longer over-corrects, which the pending rows on edge_deviation and injection_trim_code at fast, N = 12 track.
