# CPU time of the logic flow

The flow bench took 22.6 minutes of wall time and 40.6 CPU minutes in `signoff sim signoff/ilcm.toml flow` on commit aa0504d, with the machine's load average at 13 to 18 on 8 cores. Detailed routing alone took 30.7 CPU minutes and global routing 5.2, and everything else took under 4. The flow runs OpenROAD on two threads, and the timing sessions and the LVS add about 0.7 CPU minutes.

The router's pin access costs about 4 CPU minutes each time it runs, and it runs three times: before global routing, before detailed routing, and again when the router routes once more after antenna diodes have been added. The rest is the router's repair of the shorts and spacing errors on met1 that its first pass leaves (4,594 in the run above, none after the fifth pass).

Each setting below was tried once on the same design, and none cut the router's work, so flow/config.mk keeps the platform's defaults.

| Setting | Instances | Errors after the first routing pass | Outcome |
| --- | --- | --- | --- |
| platform defaults, as committed | 7,515 | 4,594 | routed clean, 40.6 CPU minutes |
| core utilization 35%, placement density 0.5 | 7,515 | 4,504 | stopped |
| global routing capacity of met1 and met2 cut by 50% and 30% | 7,515 | 3,213 | stopped in the second pass, 1,539 left against 2,649 |
| met2 as the lowest routing layer | 7,515 | 5,533 after 30% of the pass | stopped |
| ABC's area script | 8,517 | not routed | more instances |

The first run, with the kit's adder cells (5,746 instances, see the note on logic setup slack with the kit's adder cells), took 15.5 minutes of wall time and 28.4 CPU minutes on a quieter machine.
