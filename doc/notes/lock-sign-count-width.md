# Lock rule never met in TRACK

In the first Icarus run of the whole sequence, the logic reached TRACK with the combined code dithering by one step and bb changing sign on every cycle, yet it never declared LOCKED.

Cause: the count of bb sign changes in a 16-cycle half was added to the change of the present cycle in 4 bits. With a change on every cycle the sum reached 16, wrapped to 0 and fell below the sign-change threshold, so the fastest dither, which is the best lock, failed the rule.

Fix: the sum is formed in 5 bits before it is compared with the threshold. The sequence testbench now reaches LOCKED 32 cycles after CAL in that case.
