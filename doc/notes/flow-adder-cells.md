# Logic setup slack at the slow corner with the kit's adder cells

The first run of the logic through the OpenROAD flow missed setup by 2.91 ns at the slow corner (ss_100C_1v60, 5% derate). The worst path ran from phase.measured through the band search's adders into window_sum[17], 22.7 ns of logic against the 20 ns cycle from one falling edge to the next.

Cause: the platform's synthesis script extracts full adders and maps them onto sky130_fd_sc_hd__fa and __ha cells, so every adder became a ripple chain at about 0.75 ns a carry at the slow corner. ABC never saw those chains, and it sized the rest for the typical Liberty, at which the path met the 20 ns period. The repair after the clock tree gained only 0.03 ns on it.

Fix: flow/config.mk sets ADDER_MAP_FILE to nothing, so the adders reach ABC as gates and it builds faster carry logic. The design grows from 5,746 to 7,515 instances at about the same area, and the worst setup path at the slow corner is now an input path (bb into the coarse code) with positive slack.
