# Extraction of the routed logic for LVS

# flatten the via cells as they are read
gds flatglob *VIA*
gds flatglob *via*
gds read $::env(LVS_GDS)
load $::env(LVS_TOP)
select top cell

# Extract devices and connectivity only, because the coupling capacitance
# between the routing and the cells below it took over 13 minutes.
extract no all
extract path $::env(LVS_DIR)
extract all
ext2spice lvs
ext2spice -p $::env(LVS_DIR) -o $::env(LVS_DIR)/$::env(LVS_TOP).spice
quit -noprompt
