# First free run of a dnl mismatch sample

With the gate line filter in the bias cell (doc/notes/bias-line-filter.md), two of the ten mismatch samples of the dnl bench at tt stopped in their first free run (coarse 41, fine 64, CI run of 92861f9, stopped before its end). Sample 2 reported `Error: 3.20071e+179, 2 out of range for ^` and sample 7 `Warning: singular matrix: check node xvreg.czero`. In both the transient then ran to its end and wrote its whole table. Two other samples had stopped in the same way with the chain supply that copied vring (doc/notes/chain-supply-offset.md).

## Cause

The dnl bench starts its first free run from the regulator's operating point, with no starting value for vring, idac or vchain, because a guessed vring had left the next run's vring moving. For a few mismatch draws Newton's method then fails on that operating point, and ngspice falls back to gmin stepping, which finds it. The singular matrix names czero, whose only path at DC is the chain loop's zero resistor (res_xhigh_po) to camp. The kit's high-resistance poly models hold the square of the voltage across the resistor body, and the overflow message is of that kind, so the likeliest reading is that a resistor's expression overflowed at the voltages of a failed Newton step and dropped out. This was not traced further. The log then holds the overflow or the singular matrix, and the bench takes any such line as a void run, as it must. A change anywhere in the netlist can move a sample into or out of this case, because each added device takes its own mismatch draws and shifts the draws of the devices after it.

## Fix

A first free run that stops on a singular matrix or a value out of range runs again, as `free_C_F_guessed`, from the guessed supplies at 0.62 of VDD that the loop and injection benches start from. Its own log must be clean. The bench prints both runs. tests/test_dnl.py checks that only those two messages start the second run.

`signoff sim signoff/ilcm.toml dnl --corner tt --samples 10` on the tree with the filter and this fix ran every sample to its figure. Samples 2 and 7 took the second run.
