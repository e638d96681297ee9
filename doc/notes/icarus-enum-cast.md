# Icarus rejected the first sequencer

The first sequencer of ilcm_ctrl did not compile in Icarus 13 (`iverilog -g2012`): "This assignment requires an explicit cast" at two conditional expressions that assign one of two state_t values to state_next. Verilator and Yosys accepted it.

Cause: Icarus does not give a conditional operator between two enum constants the enum type, so it treats the result as a plain vector.

Fixed in the logic, which now assigns the states in if and else branches.
