# Manual codes one cycle late after leaving the sequence

When mode 0 was written while the sequencer was in LOCKED, the first falling edge after the write still ran a tracking update, so the manual codes reached the outputs one cycle later than in the other modes.

Cause: the loop selection looked at the registered copy of "mode is 3", which still read 1 for the cycle after the write.

Fix: the loop selection now requires both the present mode and its registered copy, so the manual codes are taken at the first edge. The sequence testbench checks the codes one cycle after the write.
