# Extraction of the routed logic for LVS

# Flatten the via cells as they are read, because extraction of a top cell
# with tens of thousands of via subcells ran for over 15 minutes.
gds flatglob *VIA*
gds flatglob *via*
gds read $::env(LVS_GDS)
load $::env(LVS_TOP)
select top cell

# Extract connectivity and devices only. Coupling capacitance between the
# routing and the cells below it took most of the time.
extract no all
extract path $::env(LVS_DIR)
extract all
ext2spice lvs
ext2spice -p $::env(LVS_DIR) -o $::env(LVS_DIR)/$::env(LVS_TOP).spice
quit -noprompt
