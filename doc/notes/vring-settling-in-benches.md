# Ring supply settles slowly in the injection and TDC benches

A free-running deck of the injection bench's first run (`signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16`, schematic, coarse 35 and fine 24) was run again by hand for 60 ns with its start state at the regulator's replica voltage. vring started at the regulator's replica voltage of 1.229 V, fell to 1.174 V within 10 ns of the ring starting and was still rising by 0.25 mV a nanosecond 60 ns later. The free-running ring period moved from 1266 to 1200 ps over the same time, In the bench run itself, bb readings at successive trim codes changed sign three times because the ring was still drifting.

Cause: the regulator in circuits/vreg.sp reaches its final value with a time constant of the order of 100 ns after a load step. Its plan budget is 90% of a fine step within 10 ns. The regulator is marked as not yet tuned.

Status: not fixed in the regulator. The benches start each run from the supply that the last free-running run ended at, wait 25 to 30 ns before they measure, and print how far vring moved over each free-running window. Their figures stay unreliable until the regulator settles within its budget.
