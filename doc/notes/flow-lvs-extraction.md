# Magic extraction of the routed logic took a quarter of an hour

The LVS of the routed logic (Magic extraction of the flow's GDS, compared in netgen against the flow's netlist with its supplies) first took 13.8 CPU minutes in Magic alone, almost all of it in the top cell after the standard cells had been extracted in seconds.

Cause: the GDS holds every via of the routing as an instance of a small via cell, tens of thousands of them, and Magic worked out the coupling capacitance between the routing and the cells below it although LVS needs none.

Fix: flow/extract.tcl flattens the via cells as the GDS is read (`gds flatglob`) and turns off every parasitic with `extract no all`. Extraction now takes 26 s and netgen 10 s, and the circuits still match uniquely. Removing one nand2 from the netlist made netgen report a failed match, as it should.
