# No band for 800 MHz at -40 °C on the tt process

The loop bench at tt_cold (tt process, -40 °C, 1.8 V) with N = 16, through crossings/crossings.toml on commit fba40d4 with the drawn ring extracted, stopped in its search. Coarse 63 with fine 64 gave 752.6 MHz with vring at 1.271 V, and the bench stopped with "800 MHz lies outside bands 0 to 63 at fine code 64" (doc/crossings.md). On the schematic, commit 8a83aba, the same corner reached 800 MHz.

Cause, as far as read: at the top code vring stays 0.53 V below VDD, so the ring is short of supply, not the regulator of headroom. The DAC's current, which sets vring through the replica, comes from the beta multiplier, whose current follows temperature and resistor spread (budget_bias_temperature, V3 and V4). The DAC current and the bias at -40 °C were not read in this run, so this cause is not confirmed.

Fix: not made. The bias that follows the ring's need over temperature, and a coarse range that covers it, are the issue on the bias and tuning range (crossing_tuning_range in `signoff/pending`).
