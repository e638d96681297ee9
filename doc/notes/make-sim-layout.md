# make sim on a new clone

`make sim` built only the co-simulation library and then ran the loop bench. Since the ring is drawn, signoff simulates its extracted netlist, and it needs build/gds/ring.gds. On a new clone that file does not exist yet, and signoff sim stopped at once with "layout of ring: there is no file build/gds/ring.gds" (seen on the first loop run of this session's fresh checkout).

Cause: `make check` depends on `gds`, but `make sim` did not.

Fix: `sim` now depends on `gds`. On a fresh clone of 4e36520 with an empty HOME, `make sim` drew the ring and ran the loop at tt, N = 16: edge deviation 10.03 ps, the same figure as in CI.
