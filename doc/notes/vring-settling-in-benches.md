# Ring supply settles slowly in the injection and TDC benches

A free-running deck of the injection bench's first run (`signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16`, schematic, coarse 35 and fine 24) was run again by hand for 60 ns with its start state at the regulator's replica voltage. vring started at the regulator's replica voltage of 1.229 V, fell to 1.174 V within 10 ns of the ring starting and was still rising by 0.25 mV a nanosecond 60 ns later. The free-running ring period moved from 1266 to 1200 ps over the same time, In the bench run itself, bb readings at successive trim codes changed sign three times because the ring was still drifting.

Cause: the regulator in circuits/vreg.sp reaches its final value with a time constant of the order of 100 ns after a load step. Its plan budget is 90% of a fine step within 10 ns. That first regulator was marked as not yet tuned.

The frequency that a free-running run reads also depends on the code of the run before it. In the fast-corner injection run at N = 16 (`signoff sim signoff/ilcm.toml injection --corner fast --at ratio=16`, schematic), band 63 read 1050 MHz and then 1113 MHz when run again, and at the code that the search settled on (coarse 28, fine 64, read as 800.0 MHz) the injected ring was held back by 150 to 185 ps at every pulse, so it ran about 0.9% fast and never reached the null.

The regulator was later revised (a buffered pass gate and a larger decoupling capacitor). With it, the injection bench at tt and N = 16 read the same frequency within 0.1% on two successive runs of a band 48 code, and beta rose from 0.844 to 0.884 (`signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16`, schematic). At slow and N = 16 beta stayed at 0.707 on the revised regulator (0.717 before), so the regulator does not explain the low beta at slow. The cause was the NMOS injection switch, as the design note "Injection strength below 0.85 at the slow corner" explains. The other corners and N = 12 have not been run again on the revised regulator.

Status: not fixed in the first regulator. The benches start each run from the state that the last run ended in (vring, the replica node and the regulator's gate and compensation nodes), run a code again after a frequency jump of more than 3%, wait 15 ns before they measure, and print how far vring moved over each free-running window. The injection bench compares the ring with injection on and off inside one run. Their figures stay unreliable until the regulator settles within its budget.
