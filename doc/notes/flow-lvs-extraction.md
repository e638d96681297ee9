# Magic extraction of the routed logic took a quarter of an hour

The LVS of the routed logic (Magic extraction of the flow's GDS, compared in netgen against the flow's netlist with its supplies) first ran for over 15 minutes in Magic and was stopped. With the via cells flattened as the GDS was read it still took 13.8 CPU minutes. In both runs the standard cells were extracted in seconds and the time went into the top cell.

Cause: Magic worked out the coupling capacitance between the routing and the cells below it, which LVS does not need. Only resistance and area capacitance had been turned off.

Fix: flow/extract.tcl turns off every parasitic with `extract no all`, and it still flattens the via cells (`gds flatglob`) so that the top cell holds no via instances. Extraction now takes 26 s and netgen 10 s, and the circuits match uniquely. With one nand2 removed from the netlist netgen reports a failed match.
