# Pulse generator timed by the ring

The design of attempt 4 below is in the product from commit 0e05a11. It was first run on the injection bench alone, and then on the loop bench at every corner and ratio (Loop bench, below).

The pulse generator's chain of ring-stage copies, rd1 to rd6, runs from vchain, a second output of the regulator, and sets every edge that the injection needs. The sampler clock is detected on rd2, the pulse start on rd4 and the pulse end on rd6. Each detect is a dynamic stage that ref_b precharges. The sampler clock then passes its trim stages (sa1, sa2 and the trk_clk driver). Each pulse edge passes a copy of those stages with the trim node loaded as at mid code, so the VDD delays of the two paths cancel at every corner. Two inverters ahead of the end's copy (eb1, eb2) add the part of the gap from trk_clk to the null that does not scale with the ring period, and a pair twice as wide ahead of the start's copy (lb1, lb2) sets where the pulse starts. The VDD inverters d1, d2 and dly_n that used to end the pulse are gone. The ring (circuits/ring.sp, layout/ring.py) is unchanged.

## Chain supply

The regulator copies vctl (node idac) to vchain with a second, smaller loop beside the one that drives vring. The chain's charge at each reference edge is drawn from vchain's own decoupling and no longer reaches vring.

| Port | Block | Direction | Description |
| --- | --- | --- | --- |
| vchain | vreg | output | copy of vctl for the pulse generator's chain, 50 pF decoupling inside the block |
| vchain | pulsegen | supply | replaces the vring port, supplies rd1 to rd6 and their dummy loads |

The loop has an lvt NMOS pair with a PMOS mirror at 12 µA, a 100 kohm and 0.5 pF zero on its output, a 6 µm pass device, a 24 µA bleed and 50 pF of MOS decoupling. The reason for each size is beside the device in circuits/vreg.sp. Attempts 1 to 3 below had a 12 µA bleed.

A check deck with the schematic regulator alone, idac held by a source and vchain loaded by current pulses of 0.2 pC every 10 ns (about the chain's charge), gave these figures. These are schematic figures from a deck outside signoff.

| Corner | vchain - idac | Pass device current | Ripple | 90 % of a 5 mV step of idac |
| --- | --- | --- | --- | --- |
| tt, vctl 1.14 V | -4.2 mV | 45 µA | 4.2 mV | 40 ns, 12 % overshoot |
| slow, vctl 1.31 V | -5.7 mV | 47 µA | 4.2 mV | 50 ns, 10 % overshoot |
| fast, vctl 1.22 V | -4.6 mV | 46 µA | 4.2 mV | 30 ns, 12 % overshoot |

With the chain on vring, vring dipped by 0.5 to 0.8 mV over the 1 to 4 ns after each reference edge in the ring decks below (tt and N = 12, slow and N = 16, fast and N = 12). With the chain on vchain it moves by less than 0.15 mV. The phase bend within a cycle was not measured again.

In the ring decks vchain sits 9 to 20 mV below vring with the 24 µA bleed (8 to 16 mV with 12 µA). Most of it is the two amplifiers' systematic offsets, of opposite sign, and the chain's copies absorb it in their sizing.

The loop follows a step down of vctl only as fast as the bleed and the chain discharge 50 pF. In attempt 3 at tt and N = 12 the zero-detuning search ended with vchain 19 mV above vring and its pass device nearly off, and vchain was still moving 200 ns into the first probe run. The held crossing moved by 59 ps through the pulse during that run. The ring decks now run a free-running code again while vchain, as well as vring, moves by more than 3 mV over the window, and the bleed was doubled.

## Timing in the ring decks

The sizes were chosen in exploratory decks built from the loop bench's CAL timing deck of commit 8696856 at each corner and ratio (codes at zero detuning, extracted ring, schematic pulse generator and regulator), run for five reference edges 20 ns apart. The figures below are at the fifth edge for the final design (attempt 4). τ is the ring stage delay, an eighth of the ring period. The gap is from trk_clk at mid trim to the falling edge of inj. These are schematic figures from decks outside signoff.

| Corner, N | τ (ps) | Pulse (ps) | Pulse (τ) | Gap (ps) | Gap (τ) | vchain - vring (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 208 | 268 | 1.29 | 716 | 3.44 | -14.1 |
| tt, 16 | 156 | 207 | 1.33 | 577 | 3.69 | -12.4 |
| slow, 12 | 208 | 280 | 1.35 | 775 | 3.72 | -19.7 |
| slow, 16 | 156 | 194 | 1.24 | 624 | 4.00 | -16.3 |
| fast, 12 | 208 | 270 | 1.30 | 690 | 3.32 | -10.5 |
| fast, 16 | 156 | 203 | 1.30 | 544 | 3.48 | -8.9 |

The chain alone tracks the ring. From set_n to late_n the copies take 1.21 to 1.41 τ and from late_n to end_n 1.12 to 1.22 τ over all six. The gap in units of τ is not fixed, because the flip does not want it fixed. The flip codes of the earlier design (46 and 5 at tt, N = 12 and 16) and of attempts 1 to 3 fit a gap of about 2.5 τ plus 190 ps at tt for a flip at mid trim. Four ring-node copies would give about 3 τ, so the copies from rd3 to rd6 are lighter than ring nodes and give about 2.5 τ, and the VDD stages after end_n, eb1 and eb2 among them, give the 190 ps. That constant follows the VDD corner (shorter at fast, longer at slow), which is the way the flip moves between corners at N = 16.

## Injection bench

Each run is `signoff sim signoff/ilcm.toml injection --corner C --at ratio=N --out DIR` on the extracted ring of a working tree branched from commit 8696856, with the schematic pulse generator and regulator, one run a core and at most four at once. spread_ps is the largest move of the held crossing from one pulse to the next over the last five pulses of the last probe run, and curve_step_ps the largest change of correction between neighbouring points of the curve within 40 ps of the null, with the distance between the two points. The study's bench, branched before the injection bench printed them, does not print either, so both were computed afterwards from each run's probe tables and curve file. The pulse in units of τ uses τ = 208.3 ps at N = 12 and 156.3 ps at N = 16.

Before this change the injection bench on the drawn ring gave beta 0.993, trim code 46, zero shift 0.044 codes and a spread of 0.82 ps at tt and N = 12, and at fast and N = 12 beta 1.169, a spread of 17.81 ps, no single flip, and a step of 23 ps within 4.5 ps of position near the null. The CI run of commit 8696856 gave trim codes 3 (fast, 16), 5 (tt, 16), 62 (slow, 12), 46 (tt, 12) and 26 (slow, 16). The pulse spanned 0.74 to 0.86 τ at fast and N = 12 and 1.6 to 1.8 τ at slow and N = 16.

| Attempt | Corner, N | beta | trim_code | zero_shift_codes | spread_ps | curve_step_ps | null_ps | pulse_ps | Pulse (τ) | cpu_minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | tt, 12 | 0.926 | above 63 | 0.030 | 1.65 | 17.05 over 17.6 ps | 291.4 | 329.0 | 1.58 | 6.15 |
| 1 | tt, 16 | 0.943 | 19 | 0.030 | 0.37 | 17.18 over 18.9 ps | 205.1 | 241.7 | 1.55 | 8.11 |
| 1 | slow, 12 | 1.063 | 62 | 0.121 | 1.71 | 20.89 over 18.6 ps | 256.3 | 297.2 | 1.43 | 6.55 |
| 1 | slow, 16 | 0.536 | below 0 | 0.058 | 2.40 | 15.34 over 21.3 ps | 85.4 | 177.4 | 1.14 | 6.18 |
| 1 | fast, 12 | 0.885 | above 63 | 0.034 | 1.81 | 15.54 over 20.4 ps | 348.1 | 359.7 | 1.73 | 6.77 |
| 1 | fast, 16 | 0.906 | above 63 | 0.023 | 0.54 | 16.67 over 17.4 ps | 252.2 | 273.5 | 1.75 | 7.05 |
| 2 | tt, 12 | 0.936 | above 63 | 0.041 | 0.21 | 18.50 over 19.7 ps | 260.0 | 285.5 | 1.37 | 6.22 |
| 2 | tt, 16 | 1.059 | 30 | 0.013 | 0.65 | 19.47 over 19.8 ps | 183.5 | 209.3 | 1.34 | 7.93 |
| 2 | slow, 12 | 1.111 | 53 | 0.060 | 0.31 | 20.20 over 16.1 ps | 247.5 | 277.8 | 1.33 | 6.98 |
| 2 | slow, 16 | 0.907 | 4 | 0.003 | 0.13 | 15.70 over 17.4 ps | 133.5 | 186.0 | 1.19 | 7.16 |
| 2 | fast, 12 | failed, probe pairs 3.1 ps apart after 3 runs | | | 2.46 | | | 302.5 | 1.45 | |
| 2 | fast, 16 | 0.918 | 55 | 0.037 | 0.38 | 18.44 over 17.1 ps | 203.7 | 218.0 | 1.40 | 8.15 |
| 3 | tt, 12 | 0.968 | 47 | 0.021 | 29.37 | 20.44 over 15.9 ps | 232.7 | 264.1 | 1.27 | 7.89 |
| 3 | tt, 16 | 0.973 | 27 | 0.013 | 0.34 | 18.80 over 18.3 ps | 154.5 | 182.1 | 1.17 | 9.08 |
| 3 | slow, 12 | 1.119 | 50 | 0.044 | 1.10 | 21.91 over 18.2 ps | 216.4 | 247.2 | 1.19 | 7.57 |
| 3 | slow, 16 | 0.798 | 13 | 0.000 | 0.19 | 10.77 over 13.2 ps | 101.5 | 166.6 | 1.07 | 8.28 |
| 3 | fast, 12 | 0.942 | 54 | 0.213 | 0.29 | 14.23 over 13.8 ps | 242.2 | 258.6 | 1.24 | 8.88 |
| 3 | fast, 16 | 0.996 | 41 | 0.012 | 8.96 | 15.58 over 5.0 ps | 172.4 | 191.9 | 1.23 | 9.16 |
| 4 | tt, 12 | 0.886 | 46 | 0.001 | 0.10 | 20.59 over 19.8 ps | 246.2 | 277.9 | 1.33 | 7.62 |
| 4 | tt, 16 | 0.957 | 30 | 0.002 | 0.42 | 18.33 over 18.2 ps | 178.0 | 203.9 | 1.31 | 9.09 |
| 4 | slow, 12 | 1.135 | 53 | 0.074 | 0.43 | 22.79 over 13.7 ps | 248.0 | 276.5 | 1.33 | 8.73 |
| 4 | slow, 16 | 0.885 | 27 | 0.004 | 0.20 | 14.98 over 14.8 ps | 146.8 | 194.1 | 1.24 | 9.88 |
| 4 | fast, 12 | failed, probe pairs 2.3 ps apart after 3 runs | | | 6.85 | | | 273.1 | 1.31 | |
| 4 | fast, 16 | 0.947 | 41 | 0.015 | 6.44 | 15.42 over 4.7 ps | 180.6 | 200.5 | 1.28 | 9.51 |
| 5 | tt, 12 | 0.929 | 46 | 0.003 | 0.37 | 17.90 over 21.5 ps | 240.2 | 272.1 | 1.31 | 7.12 |
| 5 | tt, 16 | 0.933 | 30 | 0.015 | 0.24 | 17.85 over 18.2 ps | 168.2 | 194.9 | 1.25 | 8.33 |
| 5 | slow, 12 | 1.104 | 53 | 0.080 | 0.40 | 20.29 over 16.8 ps | 232.4 | 261.6 | 1.26 | 7.55 |
| 5 | slow, 16 | 0.865 | 20 | 0.016 | 0.17 | 14.57 over 17.1 ps | 127.2 | 182.2 | 1.17 | 8.58 |
| 5 | fast, 12 | failed, probe pairs 3.6 ps apart after 3 runs | | | 4.39 | | | 270.0 | 1.30 | |
| 5 | fast, 16 | 0.968 | 41 | 0.012 | 7.27 | 16.03 over 5.6 ps | 177.7 | 196.8 | 1.26 | 9.53 |

"Above 63" means that bb read 1 at every trim code, and "below 0" that it read 0.

In attempt 4, the design taken, the pulse spans 1.24 to 1.33 τ on the bench, inside the budget of one to two ring stage delays, and the untrimmed flip lies inside codes 8 to 55 at the five corners and ratios that gave one.

## Attempts

1. Chain supply with the 12 µA bleed, rd5 and rd6 added with 4 fF of wire each, end_n detected on rd6 and driving the pulse gate directly, gap capacitors on rd3 and rd4 cut from 27 fF to 13 and 10 fF. The pulse spanned 1.14 to 1.75 τ, wider at fast than at slow, because the late inverter and the pulse gate's unequal edges are VDD delays inside the width. The flip lay above 63 at tt and fast, N = 12, and at fast, N = 16, and below 0 at slow, N = 16. Beta at slow and N = 16 fell to 0.537 with the null at 0.48 of a 177 ps pulse.
2. Both pulse edges through copies of the sampler clock's stages, with one more inverter on the end edge (end_d) and a 3 µm PMOS on the pulse gate so that the two edge paths take the same time. Gap capacitors, buffer gate loads and hold dummies removed from rd3 and rd4, and 6 fF of wire on rd3 to rd6. Driving the pulse gate's PMOS straight from the slow ramp of the end copy had ended the pulse early at the slow corner (28 ps at N = 16 in the ring decks), which the extra inverter fixes. Four flips were found (codes 4 to 55, three of them inside 8 to 55), tt at N = 12 stayed above 63, and fast at N = 12 failed because the probe's last two pairs of corrections still differed by 3.1 ps, against 2 ps, after three runs.
3. rd3 and rd4 driven by two ring stages in parallel, without dummies and with 1 fF of wire, rd5 and rd6 at 4 fF, and inverters of 1.26 µm and 0.63 µm ahead of both copies. Every flip landed inside 8 to 55 (13 to 54), but beta at slow and N = 16 was 0.798 with a pulse of 1.07 τ, and the probe at tt and N = 12 ran while vchain was still settling (see Chain supply).
4. As 3, with the bleed doubled, the free-running runs repeated until vchain settles, and the start edge's inverters at twice the width so that the start comes 15 ps earlier at fast and 26 ps earlier at slow. The pulse widens to 1.24 to 1.35 τ in the ring decks with the gap unchanged within 7 ps. Beta at slow and N = 16 rose to 0.885, and five flips lie at 27 to 53. At fast and N = 12 the held crossing alternated by about 6 ps from pulse to pulse and the probe failed. This is the design taken. Runs of attempt 3 with the doubled bleed and the repeated free runs, but without the wider start inverters, were stopped after two minutes to make room for it and gave no figures.
5. As 4, with the start edge's inverters at 1.68 µm and 0.84 µm (pulse 1.17 τ at slow and N = 16 and 1.28 τ at fast and N = 12 in the ring decks). The flips did not move by more than 7 codes, beta at slow and N = 16 fell to 0.865 and fast at N = 12 still failed, so attempt 4 was kept.

Between the benched attempts the ring decks were also run with these variants, none of them on the injection bench.

| Variant | Pulse (τ) | Gap (ps) |
| --- | --- | --- |
| 1: both edges through copies, the end copy straight to the pulse gate, 4 fF on rd3 to rd6 | 0.18 to 1.72 | 496 to 800 |
| 2: as 1 with one more inverter on the end and a 1 µm PMOS, hold dummies off rd3 and rd4, 2 fF on them | 1.83 to 1.96 | 623 to 843 |
| 3: as 2 with the 3 µm PMOS (attempt 2 is this with 6 fF on rd3 to rd6) | 1.11 to 1.35 | 527 to 721 |
| 4: attempt 2 with bare rd3 and rd4 (1 fF, no dummies) and minimum inverters ahead of both copies | 1.17 to 1.40 | 590 to 845 |
| 5: as 4 with inverters of 1.68 µm and 0.84 µm and 4 fF on rd5 and rd6 | 1.10 to 1.35 | 564 to 787 |
| 6: as 5 with rd3 and rd4 driven by two ring stages in parallel (attempt 3 is this with 1.26 µm and 0.63 µm inverters) | 1.06 to 1.24 | 536 to 757 |
| 7: attempt 4 without inverters on the start | 1.56 to 1.83 | 547 to 780 |

## Loop bench

`signoff sim signoff/ilcm.toml loop --corner C --at ratio=N --out build/loop-CN` on commit 8f37b99 with this design applied (extracted ring, schematic pulse generator and regulator), against the CI run of b936984 with the previous pulse generator.

| Corner, N | CAL trim | Edge deviation (ps) | Spur (dBc) | Drift between pulses (ps) | Model agreement | Power (mW) | CPU minutes | Before: trim, edge (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 46 | 9.72 | -58.07 | +0.30 | 8.23% | 2.877 | 18.80 | 47, 6.19 |
| tt, 16 | 31 | 6.20 | -58.36 | -0.71 | 2.54% | 3.752 | 19.32 | 2, 10.01 |
| slow, 12 | 55 | 6.84 | -62.96 | -0.67 | 5.76% | 2.766 | 17.30 | 62, 9.14 |
| slow, 16 | 29 | 8.46 | -47.35 | -4.18 | 3.56% | 3.659 | 21.89 | 24, 6.19 |
| fast, 12 | 53 | 13.58 | -49.23 | +6.05 | 13.91% | 3.073 | 19.68 | 29, 21.44 |
| fast, 16 | 38 | 13.90 | -61.08 | +0.11 | 8.12% | 3.928 | 22.57 | fails at 0, 10.34 |

CAL now ends inside the trim at every corner and ratio, and at fast with N = 16 it no longer runs off code 0. The edge deviation is within 20 ps everywhere, 13.58 ps at fast with N = 12 where it was 21.44 ps, and the spur is at most -47.35 dBc. With the chain's charge off vring, the drift between pulses is within 2 ps at four of the six, so most of what the line read before was the chain's bend of the ring's phase. It is still -4.18 ps at slow with N = 16 and +6.05 ps at fast with N = 12, where the held ring still alternates.

## Still missed

- At fast and N = 12 the probe does not settle in attempts 2, 4 and 5, because the held crossing alternates by 2.5 to 7 ps from one pulse to the next. At fast and N = 16 it alternates by 6 to 9 ps in attempts 3 to 5 and the probe still passes. Attempt 3 settled at fast and N = 12 (0.29 ps). This is the wander described in the note "Held ring moves from cycle to cycle at the fast corner", smaller than the 17.81 ps before this change, and no pulse width tried here removes it.
- The flip still moves with the ratio. In attempt 4 it lies at 46 and 30 at tt, 53 and 27 at slow, for N = 12 and 16. Slow at N = 12 is two codes inside the range, and fast at N = 12 has no figure. The gap that the flip asks for is not a fixed fraction of the ring period, so the architecture's statement that the gap from trk_clk to the null is one does not hold for this sampler path. The fixed part comes from VDD stages and follows the process corner only roughly.
- Beta at slow and N = 16 is 0.885 in attempt 4, close to the project's 0.85, and it falls quickly with a narrower pulse (0.798 at 1.07 τ in attempt 3).
- The pulse width, the flip and vchain were not run at -40 °C or 125 °C, so the budget of 3 ps of flip movement over temperature is not checked.
- vchain sits 9 to 20 mV below vring. The copies absorb it at the corners measured, but it moves with process and is a second source of error between the chain and the ring.
- The vreg bench was not run, because no row uses it. The tuning bench's regulator power now includes the chain loop: 0.340 mW at tt against 0.273 mW. In the CI run of 0e05a11 every row of the tuning, dnl, sampler, model and loop benches that was met before is still met, and random_jitter improves to 7.70 ps at fast.
- The new devices are not drawn.
