# Fine step at fast against the bottom of the range at slow

After the regulator's replica was stacked for lower flicker, f(0,0) at the slow corner rose to 596 MHz, 4 MHz inside the specification's 600 MHz, and the shorter fine cells that fixed the bias settling had raised the fine step at the fast corner to 0.058%, 3.5% inside the specification's 0.06% (tuning bench, schematic). Each row sat at its limit, and lowering the base current to move f(0,0) would have pushed the fine step over.

Cause: the fine unit cell of three 1/20 um devices in series carried about 40% more current than the cell it replaced, so every band's fine step grew with it, while the base cell set the bottom of the range.

Fix: the fine unit is now four 1/20 um devices in series (80 um2 of gate, 25% less current) and the base cell 104 coarse devices instead of 113 (`python3 circuits/make_dac.py 3 104 circuits/dac.sp 1 20 4`). The tuning bench then gives f(0,0) of 525.3, 562.6 and 448.4 MHz, f(63,127) of 1163.6, 1121.6 and 1203.3 MHz, a band overlap of 0.477, 0.466 and 0.476 and a largest fine step of 0.0357%, 0.0302% and 0.0488% at tt, slow and fast (`signoff sim signoff/ilcm.toml tuning --corner C`, schematic), and the DAC bench gives a worst MSB DNL of 0.125 LSB over ten mismatch samples at tt. The fine step at fast still misses the plan's 0.035%.
