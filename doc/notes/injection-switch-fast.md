# Injection switch that never fully equalises stage 1

The injection switch stays a transmission gate of 10 µm in each half, with the NMOS gate driven to VDD by the pulse generator and the PMOS gate by the ring cell's own inverter. Four attempts to weaken it so that stage 1 is never fully equalised are recorded below, and none was kept. With 10 µm in each half, the held ring at the fast corner alternated from one reference cycle to the next near zero drift, by 2.3 to 7 ps at N = 12 and 6.4 ps at N = 16. During the pulse p1 - n1 crossed zero, so stage 1 was fully equalised and the ring restarted from its balance point, where small residues set the restart. The injection bench's probe did not settle at fast and N = 12, so that corner gave no beta, trim code or zero shift.

## Attempts

Each run is `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out DIR` on a copy of the tree of commit 198e1f2 with the attempt's change, on the extracted ring with the other blocks as schematics. "Failed" names the bench's own stop. The CI run of 0e05a11 gives the 10 µm figures.

| Attempt | Change | Corner, N | beta | spread_ps | trim_code | Result |
| --- | --- | --- | --- | --- | --- | --- |
| before | 10 µm, gate at VDD | fast, 12 | none | 2.3 to 7 | none | probe did not settle |
| before | | fast, 16 | 0.947 | 6.39 | 41 | spread over 3 ps |
| before | | slow, 12 | 1.135 | 0.42 | 53 | |
| 1 | NMOS gate driven from vchain by the 6 µm inj driver | tt, 12 | failed | | | inj rose to 0.81 V in a 200 ps ramp and the bench found no pulse at half of VDD |
| 2 | as 1, driver 18 µm, pulse gate and end driver twice as wide | fast, 12 | 0.413 | 3.84 | 22 | |
| 2 | | slow, 12 | 0.607 | 5.23 | 20 | |
| 2 | | slow, 16 | 0.864 | 0.12 | 42 | |
| 2 | | tt, 12 | 0.317 | 2.32 | none | |
| 2 | | fast, 16 | failed | 2.15 | | curve one-sided near the null |
| 3 | 8 µm in each half, gate at VDD | fast, 12 | 0.984 | 1.75 | 55 | |
| 3 | | fast, 16 | 0.972 | 2.54 | 45 | |
| 3 | | slow, 12 | failed | 0.19 | | 2 points before the null, 6 after |
| 3 | | slow, 16 | 0.884 | 0.23 | 29 | |
| 3 | | tt, 12 | 1.040 | 2.96 | 51 | |
| 4 | 9 µm in each half, gate at VDD | fast, 12 | 0.937 | 2.79 | 53 | |
| 4 | | fast, 16 | 1.069 | 2.61 | 40 | |
| 4 | | slow, 12 | 0.990 | 0.38 | 54 | |
| 4 | | slow, 16 | 0.885 | 0.20 | 29 | |
| 4 | | tt, 12 | 0.967 | 0.36 | 49 | |
| 4 | | tt, 16 | 0.959 | 0.34 | 32 | |

Attempts 1 and 2 drove the NMOS gate from vchain, the pulse generator's copy of vring, so that the switch's strength would follow the ring's supply. This does not work for a switch whose source and drain sit between the rails. With its gate at vring, the NMOS sees about vring minus half of vring, 0.5 to 0.65 V, and with its body at vss it is near threshold there, so it conducts only near the lower node. Beta fell to 0.32 to 0.61 at N = 12. Raising it back would take an NMOS about three times as wide, whose junctions would load stage 1 and slow the ring at the slow corner, where the top code already leaves less headroom than the plan asks (budget_vring_headroom). The wider driver also moved the pulse's edges, which the chain's timing had been sized around.

Attempt 3 cut the switch to 8 µm with its gate at VDD. The held ring at fast settled (spread 1.75 and 2.54 ps), but at slow and N = 12 the swept curve held only two points before the null, and beta at tt and N = 12 rose to 1.04. A narrower switch loads stage 1 less, so the ring's own phase at the pulse moves. Beta does not fall with the switch's width in these runs.

## Loop runs of attempt 4

With 9 µm every injection row was met at every corner and ratio: beta 0.885 to 1.069, spread at most 2.79 ps, trim codes 29 to 54 and zero shift at most 0.077 codes. The loop bench was then run on the same tree at each corner and ratio (`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N`, commit 969b092, extracted ring), and the loop over temperature at N = 12 (`make trim-temperature TRIM_RATIO=12`).

| Corner, N | CAL trim | Edge deviation (ps) | Spur (dBc) | drift_ps | Before, 10 µm: edge (ps), drift_ps |
| --- | --- | --- | --- | --- | --- |
| tt, 12 | 47 | 8.03 | -58.66 | +0.44 | 9.72, +0.30 |
| tt, 16 | 32 | 3.38 | -59.17 | +0.11 | 6.20, -0.71 |
| slow, 12 | 54 | 6.39 | -59.33 | +1.30 | 6.84, -0.67 |
| slow, 16 | 30 | 7.43 | -48.53 | -3.72 | 8.46, -4.18 |
| fast, 12 | 53 | 22.70 | -43.63 | +11.33 | 13.58, +6.05 |
| fast, 16 | 41 | 6.26 | -49.71 | +3.82 | 13.90, +0.11 |
| tt_cold, 12 | 31 | 7.46 | -48.22 | -3.66 | |
| tt_hot, 12 | CAL failed, trim held at 63 | 52.23 | -29.52 | +53.86 | |

At fast with N = 12 CAL ended at 53, the injection bench's own flip, but the loop held the fine code one code above the zero-detuning code (settled offset 0.97 codes), and the ring ran 11.3 ps a cycle fast between pulses. The edge deviation rose to 22.70 ps against the specification's 20, a row that was met with 10 µm. The same offset between the loop's flip and the injection bench's null is there with 10 µm (drift +6.05 ps), and the narrower switch doubles it. Its cause is not found. At 125 °C the flip moved above code 63 and CAL failed. The switch went back to 10 µm (commit 2ef0fb4), so the figures of the CI run of 0e05a11 stand for the ring and its benches.

## Result

The switch that never fully equalises stage 1 is not built. At 10 µm the held ring at fast still alternates from one reference cycle to the next (spread 6.39 ps at N = 16, no figure at N = 12), and beta is 1.135 at slow with N = 12, over the plan's 1.0. A narrower switch settles the held ring at fast on the injection bench, but moves the loop's own flip away from the null at fast with N = 12 and the flip out of the trim at 125 °C. Weakening the switch therefore waits on finding why the loop's flip and the injection bench's null differ at fast.

Driving the gate from vring was tried in attempts 1 and 2 and left the switch too weak, because its source sits halfway up the ring's swing. The ring cell's local inverter, which drives the PMOS half, is unchanged. The cell with the 9 µm switch passed `signoff run signoff/ring.toml` (area 1719.4 µm²).
