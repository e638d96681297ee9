# LVS of the routed logic against the flow's netlist

set layout [readnet spice $::env(LVS_DIR)/$::env(LVS_TOP).spice]
set netlist [readnet verilog $::env(LVS_DIR)/powered.v]
readnet spice $::env(LVS_CELLS) $netlist
lvs "$layout $::env(LVS_TOP)" "$netlist $::env(LVS_TOP)" $::env(LVS_SETUP) $::env(LVS_DIR)/lvs.rpt -json
