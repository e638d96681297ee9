# Line fit about the null that never settled

In the CI run of 22e2e48 the injection bench at tt and N = 16 stopped with "the points about the null still changed after 8 fits", so injection_beta and injection_zero_shift had no value there. Its correction curve was clean and straight (15 points, the null near 158 ps after the pulse start).

## Cause

The fit takes every point within 40 ps of the null, moves the null to the line's zero and repeats until the same points are taken twice in a row. Two points lay close to either end of the span (118.2 and 198.1 ps), and each fit moved the null by a fraction of a picosecond, enough to take one of them in and drop the other. The selection then alternated between two sets and never repeated twice in a row.

## Fix

A selection that comes back is widened to every point that the cycle visited, and the line is fitted once more on that set (`ilcm.phase.line_about_null`). A fit that settles is unchanged, so every bench run that gave a figure before gives the same figure now. The curve of that run is a test case in tests/test_phase.py, in both orders of its points. It gives a null at 157.96 ps and beta 0.947, and the old fit fails on it.
