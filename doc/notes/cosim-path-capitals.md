# Co-simulation library under a folder with capitals

In a clone under `/tmp/ci.X8X3`, the two co-simulation tests of the logic failed with `d_cosim failed to load simulation binary /tmp/ci.x8x3/x/build/cosim/ilcm_cosim.so`, and the loop bench would have failed the same way.

Cause: ngspice lowercases the deck, and the quoted `simulation` string of the d_cosim model is lowercased with it, so a library under a folder whose name has capitals is looked for at a path that does not exist. `.include` lines keep their case, so only the logic's model was hit. The failure was then hidden behind a second fault: the retry after a collapsed step read the tran line's largest step across the line end, took `.end` as a number and raised a ValueError in place of the load error.

Fix: `logic_lines` names the library through a link in the temporary folder whose name is in lower case (`ilcm_cosim_` and a hash of the real path), and fails with a clear message where the temporary folder itself has capitals. A path in lower case is used as it is, so the decks of earlier runs are unchanged. The retry's pattern now reads only within the tran line, so a deck without a largest step keeps its own error. Both have tests (tests/test_logic.py, tests/test_spice_retry.py), and the whole test suite passes in a clone under `/tmp/CapTest`.
