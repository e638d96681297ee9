# CPU time of the logic flow

The flow bench took 22.6 minutes of wall time and 40.6 CPU minutes in `signoff sim signoff/ilcm.toml flow` on commit aa0504d, with the machine's load average at 13 to 18 on 8 cores. Detailed routing alone took 30.7 CPU minutes and global routing 5.2, and everything else took under 4. The flow runs OpenROAD on two threads, and the timing sessions and the LVS add about 0.7 CPU minutes.

The router's pin access costs about 4 CPU minutes each time it runs, and it runs three times: before global routing, before detailed routing, and again when the router routes once more after antenna diodes have been added. The rest is the router's repair of the shorts and spacing errors on met1 that its first pass leaves (4,594 in the run above, none after the fifth pass).

Each setting below was tried once on the same design, and none cut the router's work, so flow/config.mk kept the platform's defaults until the padding of the last section.

| Setting | Instances | Errors after the first routing pass | Outcome |
| --- | --- | --- | --- |
| platform defaults, as committed | 7,515 | 4,594 | routed clean, 40.6 CPU minutes |
| core utilization 35%, placement density 0.5 | 7,515 | 4,504 | stopped |
| global routing capacity of met1 and met2 cut by 50% and 30% | 7,515 | 3,213 | stopped in the second pass, 1,539 left against 2,649 |
| met2 as the lowest routing layer | 7,515 | 5,533 after 30% of the pass | stopped |
| ABC's area script | 8,517 | not routed | more instances |

The first run, with the kit's adder cells (5,746 instances, see the note on logic setup slack with the kit's adder cells), took 15.5 minutes of wall time and 28.4 CPU minutes on a quieter machine.

## Padding the cells

In the CI run of c3ad36d the flow bench took 63.4 CPU minutes and 50 minutes of wall time. It started 23 minutes into the specification check, behind the loop, model and logic runs, and ended that check alone on the machine at 73 minutes (doc/notes/ci-scheduling.md). Cause: the router's first pass left 4,661 errors, mostly met1 shorts beside the pins, and each full pass of the router costs 5 to 6 CPU minutes on this design; the global routing step took 6 more.

Six settings were run on commit c8793fb, two to four at a time, each with `signoff sim signoff/ilcm.toml flow --out DIR` on two threads:

| Setting | Errors after the router's passes | Bench CPU minutes | Wall | Setup, hold slack slow (ns) | Setup, hold slack fast (ns) | Logic power (mW) |
| --- | --- | --- | --- | --- | --- | --- |
| as committed: utilization 40%, density 0.6 | 4661, 2529, 2278, 378, 26, 0, then 27, 0, 21, 4, 0 after antenna diodes | 55.73 | 30:42 | 1.0225, 0.7387 | 3.7456, 0.1944 | 14.05 |
| utilization 30%, density 0.5 | 4172, 2435, 2372, 397, 27, 2, 2, 0 | 46.46 | 26:34 | 1.009, 0.7381 | 3.6981, 0.1943 | 14.561 |
| utilization 25%, density 0.45 | 4329, 2571, 2304, 411, 45, 3, 0, then 86, 7, 1, 0 | 47.95 | 27:09 | 1.2036, 0.7252 | 3.6958, 0.1894 | 14.8 |
| utilization 30%, density 0.5, padding 2 sites in global and 1 in detailed placement | 2992, 1365, 1143, 104, 14, 0, then 16, 2, 0 | 25.98 | 15:28 | 1.0574, 0.7514 | 3.6926, 0.1988 | 14.854 |
| utilization 30%, density 0.5, padding 4 and 2 | 2441, 1078, 876, 51, 0, then 82, 72, 43, 0 | 26.85 | 15:53 | 1.2348, 0.7391 | 3.7561, 0.1946 | 14.842 |
| utilization 40%, density 0.6, padding 2 and 1 | 3299, 1518, 1373, 106, 2, 0 | 28.2 | 16:31 | 1.085, 0.7424 | 3.6878, 0.1963 | 14.415 |

A lower utilization alone left as many errors after the first pass. The padding cut them by a third to a half, and the global routing step took 3.2 CPU minutes against 6.3. The flow now keeps the 40% utilization and 0.6 density, so the die stays 377 by 377 um, with padding of 2 sites in global and 1 in detailed placement: every slack row and the route row are met, the layout matches the netlist, and the bench takes half the CPU time. The logic reads 14.415 mW against 14.05 in OpenSTA's report with its default activity; where the difference lies was not read.

Fix: flow/config.mk sets CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2 and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1.
