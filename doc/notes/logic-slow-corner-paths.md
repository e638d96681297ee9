# Logic paths too long at the slow corner

The first synthesis of the sequencer was mapped to sky130_fd_sc_hd at ss_100C_1v60 (Yosys `synth` and `abc -D 20000` with that Liberty) and timed in OpenROAD after `repair_design` only, with no placement or wire load, a 20 ns clock and inputs arriving 5 ns after the reference edge. The worst path ran 33 ns from the TDC inputs through the phase detector, the PI multipliers and the band hop to the fine code, and bb reached the integrator 26 ns after its input delay. The analog inputs leave only the 5 ns before the falling edge.

Cause: the phase detector, the filter products, the integrator, the band hop and the clamp were one combinational chain, and bb entered it at the adder.

Fix: the TDC and count are registered after the slot decode, and the phase detector keeps its prediction and the reference minus that prediction in registers, so one adder follows the count choice. The PI products are registered. Both bang-bang steps are worked out from registers, and bb only selects one of them (and one of the two trim steps in CAL). CAL and the lock detector count bb sign changes from a registered copy. The same run then gave 1.1 ns of slack on the inputs and 3.2 ns between registers. The phase detector was checked against the previous one over 200,000 random cycles in Icarus with no mismatch.

The acquisition loop now acts on a phase sample 2.5 cycles after its reference edge, against 1.5 cycles before. In the behavioural loop (`make behavioural`) every acquisition case still locks, and the mean frequency error over the last ten cycles of acquire_16 went from -87 ppm to 298 ppm. The band-search trials take W + 4 cycles so that each still waits two cycles.
