# Bias choices that failed

A threshold-referenced (Vgs over R) bias did not start, and the first beta-multiplier core left 4.4% sigma on the DAC's total current.

Cause: the PMOS threshold of about 1 V leaves no headroom for a Vgs/R loop at 1.8 V (its node sat at 0.65 V, below the node it had to exceed). The W = 4 um, L = 2 um core was too small for matching.

Fix: a beta multiplier on res_high_po with a W = 16 um, L = 8 um core, which brought the current sigma to 2.4%. Its current rises 26% from 27 to 125 °C at a fixed process, which stays open as a budget row.
