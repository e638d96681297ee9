# Filter on the DAC's gate line

Random jitter read 7.70 ps at fast against the plan's 7.5 ps (model bench, CI run of 61b496a, extracted ring), and the supply path gave 4.1 to 7.4 ps of the 5.5 to 7.7 ps over the corners. Below 1 MHz most of the vring noise came from the flicker of the beta multiplier's core, which reaches every DAC cell through the gate line vbp (doc/notes/supply-noise-replica-flicker.md). A low-pass on the gate line had been left out because its time constant would have lengthened the bias settling after bias_en.

## Design

The bias cell now drives the DAC's gates through XRF (res_high_po, 1 by 420 µm, about 130 kΩ). The gate line's own capacitance is the filter's capacitor: 17,600 µm² of DAC and regulator gates, 100 to 150 pF, so the pole lies near 10 kHz, well under the tracking loop's bandwidth and at the bottom of the jitter band. While ring_en is low, in BIAS and in power-down, a transmission gate shorts XRF (PMOS 80 µm for the line's fall from vdd, NMOS 16 µm near the working level of 0.5 to 0.6 V, where the PMOS is nearly off). When ring_en rises at the end of BIAS the gate opens, and two dummies of half its size, switched the other way, take back its channel charge. The cell has one more port, ring_en, and the top level and every bench deck tie it to the logic's ring_en.

## Bypass sizes

Each variant was run on the model bench's own bias settling deck and on a deck that raises ring_en after BIAS with the ring held at its N = 16 bias point (tt, schematic bias and DAC, extracted ring netlist of the model bench's run folder, by a script in the session's run folder). The settling time is from bias_en to the DAC current within one fine step. The step is the DAC current's mean over the last 0.3 µs of a 2.5 µs run after the edge, against the 0.3 µs before it, in fine steps.

| Bypass | Dummies | Settling (µs) | Step (LSB) |
| --- | --- | --- | --- |
| no filter | | 5.19 | |
| PMOS 10 µm, NMOS 2 µm | PMOS 5 µm | 5.78 | +0.51 |
| PMOS 40 µm, NMOS 8 µm | NMOS 4 µm | 5.34 | -1.86 |
| PMOS 40 µm, NMOS 8 µm | NMOS 4 µm, PMOS 20 µm | 5.33 | +0.01 |
| PMOS 80 µm, NMOS 16 µm (kept) | NMOS 8 µm, PMOS 40 µm | 5.27 | +0.10 |

The smallest gate slowed the settling by 0.6 µs, so bias_time's reset value would no longer have covered it. A PMOS dummy alone took back charge of the wrong sign, because at the working level the NMOS holds most of the channel charge.

## Results

`signoff sim signoff/ilcm.toml model --corner C` on commit 37ee1c2 (extracted ring, the other cells from their schematics), against the CI run of 61b496a:

| Corner | rj_ps | Supply's share, N = 12 | bias_settle_us | lock_time_us | Step as the bypass opens (LSB) |
| --- | --- | --- | --- | --- | --- |
| tt | 4.64 (6.74) | 4.15 (6.42) | 5.27 (5.19) | 15.06 (15.06) | +0.10 |
| slow | 3.43 (5.47) | 2.72 (4.10) | 6.13 (6.01) | 15.96 (16.50) | -0.60 |
| fast | 5.14 (7.70) | 4.66 (7.39) | 4.54 (4.49) | 14.16 (14.64) | +0.18 |

Random jitter now lies within the plan's 7.5 ps at every corner, with 2.4 ps of margin at fast. The bench prints the step as bypass_step_lsb, and it stays within one fine step. For about a nanosecond after the edge the DAC current swings by up to 180 fine steps (bypass_largest_lsb), while the ring starts from rest in RING, which it does anyway. The settling at slow is 0.12 µs longer than before, so budget_bias_settling stays open, and the lock time is within the specification's 20 µs at every corner.
