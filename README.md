# polyphase-ilcm

polyphase-ilcm is an injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and multiplies it by an integer ratio N of 12 to 16, giving 600 to 800 MHz in 50 MHz steps into a 100 fF clock tree from a 1.8 V supply. It meets its tuning range at the three sign-off corners. At -40 °C on the tt process it does not reach 800 MHz (752.6 MHz), on the ff process at 1.71 V and 125 °C it does not reach 600 MHz (841.4 MHz), and at 125 °C on the tt process CAL fails at N = 12 (`signoff/pending`).

A four-stage pseudo-differential ring runs from a regulated supply whose level 6-bit coarse and 7-bit fine current-steering DACs set through a replica load. It is acquired by a counter-based all-digital PLL whose TDC is the ring's own eight phases. Injection then takes over: every reference edge becomes a short pulse that shorts the first ring stage, a sense-amplifier flop, clocked ahead of the pulse through copies of a ring stage and a 6-bit trim, reads the crossing of stage 1 that precedes the pulse and so the sign of the ring's detuning (bb), and a bang-bang integrator keeps the fine code on the reference. The logic's sequencer takes the IP from reset to a locked clock and calibrates the trim itself.

```
 ref_in ─► refbuf ──ref_b──┬──► pulsegen ──inj──► ring: transmission gate across stage 1
           └─clk_ctrl─►logic├──► tdc: 4 PMOS-input SA flops ◄── buffer A of each ring node
                            └──► counter: retimer ─► ckr ─► count capture
 bias ─vbp─► dac ─idac─► vreg (replica, amplifier, pass device) ─vring─► ring (4 stages, 8 nodes, 16 phase buffers) ─buffer B─► outbuf ─► clk_out (100 fF)
             ▲ coarse[5:0] fine[6:0]   vreg's second loop ─vchain─► pulsegen's chain of ring-stage copies
                                       trk_clk (ref_b + chain delay + trk_trim[5:0], ahead of inj) ─► tracking SA flop ─► bb, clk_int ─► counter
 logic (ilcm_ctrl, falling edge of clk_ctrl): sequencer, band search, phase detector, PI filter, tracking integrator, CAL, lock detect, registers
```

## Results

Every row of the specification's limits is listed below with its figure. "Extracted" means a deck that holds the drawn ring's extracted netlist (capacitance only) with the other blocks as schematics. "Schematic" means the transistor netlists with junction areas and estimated wire loads alone. Both are simulated in ngspice with the kit's models. "Model" means the edge-by-edge model, with its parameters measured by the model bench on the extracted ring at the same corner, closed around the logic in Icarus. A row marked open stands in `signoff/pending` with its reason.

Every figure comes from one run of `.ci/run` on a fresh clone of commit dfed795 with an empty HOME (the CI run of the section on simulation cost), except ring_reach, whose run is named in its row. That run ended SIGNOFF OPEN for the IP, with every miss in `signoff/pending`, and SIGNOFF PASS for the ring. The pulse generator timed by the ring (`doc/notes/pulsegen-ring-timed.md`) and CAL's null search (`doc/notes/cal-null-search.md`) moved every figure but the flow's against the CI run of e6879b2. Where a row holds at several corners or ratios, the worst figure is given, with the corner.

| Row | Limit | Figure | Source and run | Status |
| --- | --- | --- | --- | --- |
| range_low | f(0,0) at most 600 MHz | 469.6 MHz (slow); 440.0 (tt), 384.4 (fast) | extracted, tuning bench | met at the sign-off corners, missed at the crossings (crossing_tuning_range) |
| range_high | f(63,127) at least 800 MHz | 923.6 MHz (slow); 951.8 (tt), 959.7 (fast) | extracted, tuning bench | met at the sign-off corners, missed at the crossings (crossing_tuning_range) |
| band_overlap | at least 0.25 of the fine range | 0.4667 (slow); 0.4766 (tt, fast) | extracted, tuning bench | met |
| fine_step | at most 0.06% | 0.0421% (fast); 0.0334% (tt), 0.0287% (slow) | extracted, tuning bench | met |
| tdc_dnl | at most 0.3 LSB, 10 mismatch samples | 0.229 LSB (sample 3); 0.110 to 0.180 in the other nine | extracted, dnl bench, fixed-seed mismatch | met |
| tdc_dnl_corners | at most 0.3 LSB, every corner | 0.161 LSB (slow); 0.124 (tt), 0.089 (fast) | extracted, dnl bench | met |
| lock_tt | 10 of the last 10 cycles locked, tt | 10 at N = 12, 10 at N = 16 | extracted, loop bench, tt | met |
| lock_all | 10 of 10, every corner | 10 at every corner and ratio | extracted, loop bench | met |
| edge_deviation | at most 20 ps peak to peak | 13.86 ps (fast, N = 16); 13.41 (fast, N = 12), 9.75 and 6.23 (tt), 5.31 and 5.22 (slow) | extracted, loop bench, track mode; the pulse that trim tracking leaves out in LOCKED is not in this figure | met |
| reference_spur | at most -35 dBc | -49.29 dBc (fast, N = 12); -61.08 (fast, N = 16), -57.92 and -58.18 (tt), -61.98 and -53.91 (slow) | extracted, loop bench, track mode; the pulse that trim tracking leaves out in LOCKED is not in this figure | met |
| power | at most 7 mW, tt, 800 MHz | 3.75 mW, analog top; the logic's 14.47 mW (default activity, flow bench) comes on top | extracted, loop bench, tt, N = 16 | met |
| edge_deviation_stretch | at most 10 ps, slow, extracted | 5.31 and 5.22 ps (N = 12 and 16) | extracted, loop bench, slow, track mode | met, stretch, gates nothing |
| lock_time | at most 20 us | 15.96 us (slow); 15.06 (tt), 14.16 (fast) | model, model bench | met |
| random_jitter | at most 10 ps rms | 5.14 ps rms (fast); 4.64 (tt), 3.43 (slow), an estimate from simulated sensitivities and device noise | model, model bench | met |
| model_agreement | within 20% | 11.21% (fast, N = 12); 9.79% (fast, N = 16), 7.30 and 3.34% (tt), 4.33 and 2.80% (slow) | model against extracted, loop bench | met |
| logic_bench | no failed case | 2 failed of 34 cases (calibration_from_late_sampler, calibration_off_zero_drift), the reset test passed | model and logic, logic bench | open |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | at least 0 ns | setup 0.436 and hold 0.749 ns (slow), setup 3.570 and hold 0.198 ns (fast) | routed logic, flow bench | met |
| route_violations | none | 0 | routed logic, flow bench | met |
| ring_reach (ring configuration) | at least 800 MHz | 866.8 MHz (slow); 985.5 (tt), 1124.4 (fast) | extracted, reach deck, `signoff sim signoff/ring.toml reach` on commit fa278cc | met |
| injection_beta (project) | at least 0.85 | 0.889 (tt, N = 12, and slow, N = 16); 0.956 (tt, N = 16), 1.086 (slow, N = 12), 1.065 and 0.947 (fast) | extracted, injection bench | met |
| injection_trim_code (project) | 8 to 55 | 56 (fast, N = 12); 46 and 30 (tt), 54 and 27 (slow), 41 (fast, N = 16) | extracted, injection bench | open at fast, N = 12 |
| injection_zero_shift (project) | at most 1 code | 0.079 (slow, N = 12); 0.067 (fast, N = 12), 0.000 to 0.016 elsewhere | extracted, injection bench | met |
| injection_spread (project) | at most 3 ps | 6.19 ps (fast, N = 16); 2.30 (fast, N = 12), 0.13 and 0.41 (tt), 0.41 and 0.20 (slow) | extracted, injection bench | open at fast, N = 16 |
| loop_drift (project) | within ±2 ps a cycle | +6.01 ps (fast, N = 12); +0.22 and -0.75 (tt), -0.94 and -1.45 (slow), +0.05 (fast, N = 16) | extracted, loop bench, track mode | open at fast, N = 12 |
| dac_msb_dnl (project) | at most 0.25 LSB, 10 mismatch samples | 0.088 LSB | schematic, dac bench, tt | met |
| sampler_resolve (project) | 2 mV within 2 ns | 0.345 ns | schematic flop, sampler bench, fast | met |
| rj_budget (project) | at most 7.5 ps rms, the plan's budget | 5.14 ps rms (fast); 4.64 (tt), 3.43 (slow) | model, model bench | met |
| hop_edge_deviation (project) | at most 20 ps over ten cycles in the 50 after a band hop in LOCKED | 9.69 ps (N = 12); 8.3 (N = 16); 82.73 with the earlier band step of 80 (logic bench on commit 4878239) | model and logic, logic bench | met |
| band_hop_step (project) | a band hop moves the DAC current by at most 0.5 fine steps | 0.244 (fast); 0.226 (tt), 0.229 (slow); 1.04 to 3.99 over ten mismatch samples at tt, not judged (band_hop_mismatch) | schematic, dac bench | met |

The ring cell is drawn by `layout/ring.py` and passes the kit's KLayout rules, Magic's full rules, LVS and capacitance extraction in `signoff run signoff/ring.toml`. Its area is 1733.8 µm². Its eight nodes carry 13.6 to 19.3 fF of wiring each, and from a 1.36 V ring supply the drawn ring runs at 0.74 to 0.77 of its bare schematic (`doc/notes/ring-layout-node-load.md`). The pulse generator's stage copies carry the drawn ring's node load, because the drawn ring needs a higher vring for the same frequency and the copies otherwise ran fast against it (`doc/notes/injection-on-drawn-ring.md`).

The injection switch departs from the specification's NMOS switch: it is a transmission gate, an NMOS and a PMOS of 10 µm each. An NMOS alone barely conducts near the upper node of stage 1 at the slow corner, so it left about 0.5 V across the stage during the pulse and removed only 70% of a phase error there (`doc/notes/injection-strength.md`). The PMOS half conducts near the upper node. At the fast corner the switch still fully equalises stage 1, and the held ring alternates from one reference cycle to the next. A 9 µm switch settled it on the injection bench, but moved the loop's flip off the null at fast with N = 12 (22.70 ps of edge deviation), and a gate driven from the ring's supply left the switch too weak, because its source sits halfway up the ring's swing (`doc/notes/injection-switch-fast.md`).

The tracking sampler is clocked ahead of the injection pulse and reads the crossing of stage 1 that precedes it, so it sees the whole of the ring's drift (`doc/notes/tracking-clock-before-injection.md`). The pulse generator's chain of ring-stage copies sets trk_clk and both edges of the pulse, and it runs from vchain, a second copy of vctl in the regulator, so that its charge at each reference edge no longer bends the ring's phase (`doc/notes/pulsegen-ring-timed.md`). The pulse spans 1.24 to 1.35 ring stage delays at every corner and ratio. The untrimmed flip lies at codes 46 and 30 at tt, 54 and 27 at slow and 56 and 41 at fast, inside the middle three quarters of the trim but for fast with N = 12, one code past it, where the held ring alternates from one pulse to the next by up to 2.3 ps. CAL ends with a null search: one pulse in three is left out, and the sample after it, which carries one more cycle of drift, shows how far the held ring sits from the null (`doc/notes/cal-null-search.md`). In the loop bench CAL ends at trims 46 and 31 at tt, 54 and 27 at slow and 53 and 38 at fast, inside the trim at every corner and ratio. The edge deviation is at most 13.86 ps, and the drift between pulses is within 2 ps at five of the six. At fast with N = 12 the edge deviation follows which of the two codes about zero detuning the free-running search ends on (13.41 ps from fine 32, 21.41 ps from fine 31, `doc/notes/search-swing-nearer-code.md`). The bang-bang integrator toggles evenly between the two codes about zero drift, so the mean drift is their midpoint, up to half of what one code moves the held ring (`doc/notes/loop-drift-dither.md`). The held ring at the fast corner still moves from one reference cycle to the next near zero drift (`doc/notes/injection-wander-fast.md`). The TDC's stage-1 flop is clocked about 17 ps late to offset the injection switch's load on stage 1 (`doc/notes/tdc-dnl-switch-load.md`).

In LOCKED the logic leaves out one injection pulse in 256, and the sample after it, which carries one more cycle of drift, votes for the side of the null on which the trim lies. After a net eight votes the trim moves one step toward the null (trim tracking, register bit trim_track, `doc/notes/trim-tracking-locked.md`). In the model closed around the logic, over a ramp from -40 to 125 °C that moves the null by 4 codes, the trim stays within 1.11 codes of the null, against 4.00 with the bit cleared (`make trim-track` on commit 96b22ba). The flip itself moves far more with temperature with the pulse generator timed by the ring than it did before. On the tt process at N = 12 it lies near code 28 at -40 °C and above 63 at 125 °C, so CAL fails at 125 °C there, and at -40 °C CAL's trim gives 20.98 ps of edge deviation (`make trim-temperature` and the injection bench at the crossings on commit 2ef0fb4, extracted ring, `doc/crossings.md`). A chain of pseudo-differential ring stage copies held the flip between codes 26 and 45 from -40 to 125 °C (injection bench on commit 5f1955e, extracted ring), but only while vchain fell below vring at 125 °C. With the chain supply fixed to copy vring the flip lay at 60 at -40 °C (injection bench on commit f48a5f5, extracted ring), and two mismatch samples of the dnl bench stopped in the new chain loop, so neither change was kept (`doc/notes/pulsegen-temperature.md`, `doc/notes/chain-supply-offset.md`). This stands in `signoff/pending` (review_trim_temperature, review_null_over_temperature).

When the integer fine code leaves 16 to 111, the logic moves the coarse code one band and the fine code 66 codes the other way (a band hop), with injection on and out_en high. The band step of 66 is the DAC's coarse unit, 65.9 to 66.2 fine steps at the corners, so a hop moves the DAC current by at most 0.24 fine steps there (row band_hop_step). On the whole transistor deck at tt and N = 16, tracking a reference whose period shortens through the hop threshold, the edge deviation over ten cycles was 6.77 ps before the hop and at most 10.02 ps after it (`make band-hop` on commit 96b22ba, extracted ring), against 43.77 ps with the earlier band step of 80 (`doc/notes/band-hop-step.md`). The coarse unit follows the bias level, so at the crossings a hop moves the current by up to 6.33 fine steps and under DAC mismatch by up to 3.99 (crossing_band_hop and band_hop_mismatch in `signoff/pending`).

The bias cell drives the DAC's gate line through 130 kΩ of res_high_po, whose pole with the line's 100 to 150 pF of gates lies near 10 kHz, so the bias core's flicker no longer reaches vring in the jitter band. A transmission gate shorts the resistor while ring_en is low, so the line settles in BIAS as fast as it did unfiltered, and half-size dummies take back the gate's charge as it opens, which moves the DAC current by at most 0.60 of a fine step (`doc/notes/bias-line-filter.md`). Random jitter fell from 7.70 to 5.14 ps at fast, within the plan's 7.5 ps at every corner (row rj_budget). Behind the filter the planted fault of a bias core drawn too small no longer fails random_jitter, so it stands in `signoff/pending` as a listed miss, and a planted fault of the filter's own resistor, drawn with its width and length swapped, fails rj_budget.

The plan's own budgets that are missed stand in `signoff/pending` as the project's own rows (budget_*), with their figures. The block benches at the crossings of the corners are recorded in `doc/crossings.md` (schematic). The design notes in `doc/notes/` record every design failure met so far, with its cause and fix.

## Getting started

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, and the Python packages of `requirements.txt` (gdstk draws the ring). Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Run the locked loop at the typical corner and ratio 16:

```
make sim
```

The bench's progress (the zero-detuning search, CAL cycle by cycle, the loop's trace) is shown as it runs, from `build/sim/spec/loop/tt_ratio_16.0/command.log`, and signoff prints the figures at the end. The bench took 20.3 CPU minutes in the CI run of e144706 on the extracted ring and 48.6 in the CI run of fa278cc on a slower machine (Simulation cost), so expect 15 to 50 minutes of wall time, depending on the machine and its load. It keeps two ngspice processes busy while the correction curve runs beside CAL and the whole deck.

Run the test command, which builds the co-simulation library from source, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`:

```
make check
```

`.ci/run` installs the Python packages of `requirements.txt`, runs `make check`, and prints its wall time and the CPU time of every process that it ran.

## Simulation cost

The loop bench runs in three steps at each corner and ratio. A search on a free-running deck (bias, DAC, ring, with the TDC and output buffer as its loads) finds the zero-detuning code. CAL then runs through the co-simulated logic on the injection deck, which is the search deck plus the reference buffer and pulse generator, started in CAL at that code. Last, the whole deck (709 transistors, the counter alone 231) starts in tracking eight codes above the zero-detuning code with the calibrated trim and the reference 100 ps late, runs 40 reference cycles, takes a 100 ps reference phase step and runs 12 more. The edge-by-edge model is then started from the loop's state at edge 40 (codes, integrator, trim and phase error), with its zero detuning at the loop's mean coarse and fine code over cycles 31 to 40 and the fine gain that the search fitted over the codes it ran in the band, and takes the same step. At each of the 12 edges after the first late one, the output's phase move is read as a fraction of the step, and agreement_pct is the largest difference between the two responses in percent of the step. The bench prints the CPU minutes of each step and in all.

The transient uses the trap method with at most 1/50 of an output period a step in every deck of the bench, ngspice's own trtol of 7 also in the decks with the co-simulated logic (set by `xtrtol`, because XSPICE forces trtol to 1), and saves only the vectors that the bench reads (`doc/notes/loop-cost.md`). The timing decks, CAL and the correction curve run on two worker processes, and the whole deck starts as soon as CAL and its timing deck are done, with the curve still running beside it (`doc/notes/loop-cost-2.md`). The table gives the loop benches of the CI run of e144706 (extracted ring, with the logic co-simulated, twelve slots on eight cores) in CPU minutes, user and system time of each part with its ngspice runs.

| Corner, N | Search | Curve | CAL (cycles) | Whole deck | Bench in all |
| --- | --- | --- | --- | --- | --- |
| tt, 12 | 1.92 | 1.84 | 1.83 (17) | 8.74 | 14.62 |
| tt, 16 | 2.36 | 2.48 | 5.15 (40) | 9.95 | 20.30 |
| slow, 12 | 2.90 | 1.88 | 3.44 (36) | 7.99 | 16.54 |
| slow, 16 | 2.27 | 2.44 | 2.99 (22) | 9.85 | 17.89 |
| fast, 12 | 2.33 | 2.13 | 1.74 (14) | 9.89 | 16.49 |
| fast, 16 | 2.67 | 2.85 | 5.57 (42) | 11.66 | 23.21 |

The two timing decks took the rest, under a minute. Two of the six loop benches took more than the plan's 20 CPU minutes, at tt and fast with N = 16 (budget_loop_cpu in `signoff/pending`), and the whole deck alone takes about half of each. In the CI runs of c3ad36d (fourteen slots) and e6879b2 (thirteen), the same benches took 20.7 to 36.2 and 22.3 to 36.5 CPU minutes. The model step takes under 0.1 minutes.

### Decks that benches share

The loop and injection benches start with the same free-running search at each corner and ratio, deck for deck. ilcm/deckcache.py keys every deck on what its simulation reads (its lines, the project files that it includes, the subcircuits that it reaches, the kit's files, .spiceinit and the ngspice binary), and a bench that meets a key that another bench has run copies that run's log and tables from build/deck-cache and says so in its log. A deck that could read or write anything else, such as the co-simulated loop, is always simulated (`doc/notes/shared-decks.md`). In the CI run of 787661e the five injection benches that printed their time took 44.7 CPU minutes against 68.1 in that of 61b496a on a machine of the same speed (loop benches 26.1 to 32.5 against 27.3 to 33.7), and the specification check 3599 s against 4043 s. The model bench queues its decks on three workers, so that under the planted faults, where it runs alone, its two injection curves run side by side.

### CPU time of a CI run

Every bench prints `cpu_minutes`, the user and system time of its own process and of every simulation that it ran. The table gives them for the CI run of dfed795 (a fresh clone, an empty HOME, eight cores, thirteen slots), by bench and corner. Mismatch samples run at tt.

| Bench | tt | slow | fast | Mismatch samples | In all |
| --- | --- | --- | --- | --- | --- |
| tuning | 11.72 | 13.61 | 12.72 | | 38.1 |
| dnl | 5.22 | 5.12 | 6.02 | 10 runs, 4.55 to 5.19 | 65.6 |
| loop, N = 12 | 22.03 | 22.00 | 23.68 | | 67.7 |
| loop, N = 16 | 23.05 | 23.55 | 25.91 | | 72.5 |
| injection, N = 12 | 7.15 | 6.67 | 5.86 | | 19.7 |
| injection, N = 16 | 8.62 | 6.97 | 7.48 | | 23.1 |
| model | 18.30 | 19.03 | 21.96 | | 59.3 |
| flow (no corner) | 27.21 | | | | 27.2 |
| dac | 0.47 | 0.47 | 0.64 | 10 runs, 0.40 to 0.49 | 6.1 |
| sampler | | | 2.62 | | 2.6 |
| logic | 0.60 | | | | 0.6 |

The benches took 382.4 CPU minutes in the specification check, which took 2986 s, and the planted faults 506 s. The DAC bench's band hops (252 operating points a run) take it from 0.02 to about 0.5 CPU minutes a run. The CI run of 3d18829, one commit earlier with the search's swing between two codes not yet mended, took 3434 s and 410.3 CPU minutes and ended SIGNOFF FAIL for the IP, on 21.41 ps of edge deviation at fast with N = 12 and the injection bench stopped at fast with N = 16 (`doc/notes/search-swing-nearer-code.md`).

These whole runs of `.ci/run` were made on machines of this kind, in different sessions, each on a fresh clone with an empty HOME. Each ended with `SIGNOFF PASS` for the ring, and with `SIGNOFF OPEN` for the IP unless the table says otherwise:

| Commit | Slots | Flow bench | Specification check | Planted faults | Whole run | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- |
| e144706 | 12 | not built | 2912 s | 606 s | 3555 s | 339.0 |
| cc4bbe3 | 16, short benches niced | not built | 3154 s | 497 s | 3686 s | 379.1 |
| c3ad36d | 14 | 63.4 CPU minutes | 4387 s | 695 s | 5123 s | 563.1 |
| e6879b2 | 13 | 31.6 CPU minutes, cells padded | 4182 s | 761 s | 5002 s | 575.0 |
| b936984 | 13 | 21.7 CPU minutes | 3078 s | 392 s | 3515 s | 364.8 |
| 0e05a11 | 13 | 21.1 CPU minutes | 2802 s | 501 s | 3343 s | 374.5 |
| 61b496a | 13 | 34.6 CPU minutes | 4043 s | 643 s | 4729 s | 563.3 |
| 787661e | 13, deck cache | 35.4 CPU minutes | 3599 s | 429 s, faults check failed | 4073 s | 512.0 |
| 3d18829 | 13, deck cache | not kept | 2877 s, SIGNOFF FAIL on edge_deviation | 510 s | 3434 s | 410.3 |
| dfed795 | 13, deck cache | 27.2 CPU minutes | 2986 s | 506 s | 3541 s | 427.2 |

- The runs of cc4bbe3 and b936984 shared the machine with other simulations: the first with a separate run of the flow bench, the second for its first 30 minutes with up to four injection benches of a pulse generator study (`doc/notes/pulsegen-ring-timed.md`).
- The same benches took different CPU time in different sessions: the dnl bench 70.2 CPU minutes in the run of c3ad36d, 86.4 in that of e6879b2 and 62.8 in that of b936984, with the same decks. Copies of one deck took up to 40% more CPU time in one series than in another on the same machine, while twelve or sixteen copies at once took no more each than eight (`doc/notes/ci-scheduling.md`). The specification check of b936984 took 328.5 CPU minutes against 503.1 in that of e6879b2, and its loop benches 116.1 against 170.4 although CAL now runs longer, so most of that difference lies in the machine or session, not in the decks.
- In the run of c3ad36d the flow bench, started behind the loop and model runs, ended the specification check at 73 minutes with 34 minutes of detailed routing. With the cells padded (`doc/notes/flow-cost.md`) it took half the CPU time and ended at 59 minutes, before the loop and injection runs.
- In the run of e6879b2 all six loop runs started at 11 minutes, as the first ten dnl runs ended. The last run, the injection bench at fast with N = 16, started at 51 minutes when a slot freed and ended the specification check at 69 minutes.
- The runs of b936984 and 0e05a11 are the first within the 60 minutes that the issues for the drawn ring, the injection timing and the bias ask. The run of 0e05a11, with the pulse generator timed by the ring, had the machine to itself. All of them exceed the specification's 30 minutes and 150 CPU minutes (budget_ci_time in `signoff/pending`).
- The run of 61b496a has the circuits, decks and loop, injection, tuning and dnl figures of 0e05a11, and took 1.5 times its CPU time (loop benches 27.3 to 33.7 CPU minutes against 18.1 to 21.9), so the machine of that session ran the same decks slower. It took 79 minutes, over the 60 that the issue for the injection timing asks.
- This machine runs the decks about 2.5 times as fast as the one of the CI run of fa278cc, which took 5987 s for the specification check alone.

Most of the time is fixed by what the benches must simulate, and by the step rules:

- The whole loop deck takes 52 reference cycles at 50 points an output period, with 709 transistors at 4.1 to 4.9 Newton iterations a point. Device evaluation is about four fifths of a point's time, and every rejected point is a truncation-error rejection (`itl4` changes nothing), so only a looser tolerance lowers the iterations, which moves the edges.
- CAL runs 42 to 74 reference cycles on the injection deck, because the logic walks the trim one code a cycle from mid-range and then runs the null search at three cycles a step, and the curve runs 21 reference cycles for the model's step comparison.
- The dnl bench runs 13 times, four fifths of each in the run with injection on, whose 24 reference periods give 18 samples a state (a resolution of 0.06 LSB).
- The model bench runs six times, three under the planted bias fault, and its kick transients (24 kicks at 200 points a cycle), injection sweeps and free runs are at the lengths that their readings need (`doc/notes/model-bench-cost.md`).

What was tried, with its runs, is in `doc/notes/loop-cost-2.md`, `doc/notes/search-cost.md`, `doc/notes/dnl-cost.md`, `doc/notes/model-bench-cost.md` and `doc/notes/small-bench-cost.md`. The budget stands in `signoff/pending` as budget_ci_time. The behavioural loop in `benches/behavioural/` (`make behavioural`) closes the same logic around behavioural ring, TDC, counter and DAC models in about 45 s.

The specification's fallback for a loop run over 30 minutes a corner is built into the loop bench (`ILCM_LOOP_FALLBACK=1`, `make loop-fallback`). A settling run of the logic around those behavioural blocks, fitted to the corner's search and injection curve, finds the settled code. The whole transistor deck then starts there in lock, judges ten cycles and takes the step, on 29 reference edges in place of 53. The whole run took 14.6 to 23.2 CPU minutes a corner in the CI run of e144706, under the 30, 22.3 to 36.5 in that of e6879b2, over the 30 at tt and fast with N = 16, where the specification lets the fallback serve, 17.0 to 20.8 in that of b936984, and 18.1 to 21.9 in that of 0e05a11. CI still runs the whole deck at every corner, because at fast with N = 12 the fallback misses model_agreement (22.74 and 20.66% in two runs). The deck that starts at the behavioural code is not yet at the transistor loop's own equilibrium there (`doc/notes/loop-fallback.md`, loop_fallback in `signoff/pending`).

## Logic flow

The logic (rtl/ilcm_ctrl.sv with ilcm_phase.sv and ilcm_regs.sv) is placed and routed on sky130hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. `make flow` runs flow/run.sh, which reads flow/config.mk and flow/ilcm_ctrl.sdc and writes everything under build/flow. Synthesis reads the SystemVerilog flat through read_slang and leaves the adders to ABC (`doc/notes/flow-adder-cells.md`). The flow repairs timing at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners together, with a hold margin of 0.1 ns. The repair after the clock tree reads the constraints again with the clock propagated.

The flow bench (`python3 -m benches.flow`) runs the same script in its own folder. It then times the routed design in OpenSTA with one corner's Liberty loaded at a time and the flow's extracted parasitics. It also reads the detailed router's final DRC count, and compares the layout with the netlist in Magic and netgen, because the flow's own LVS fails as installed. Last, it reports power at the typical corner.

| Port | Constraint |
| --- | --- |
| clk_ctrl | 20 ns period, every register on the falling edge, uncertainty 0.2 ns (setup) and 0.05 ns (hold) |
| tdc, count, bb | valid from 5 ns after the rising (reference) edge up to the next one |
| addr, wdata, we, rst_n | the same as tdc |
| coarse, fine, trk_trim, bias_en, ring_en, inj_en, out_en | settled 1 ns before the next rising edge, the next injection |
| rdata | settled 2 ns before the next rising edge |
| every input, every output | 0.3 ns transition (clk_ctrl 0.2 ns), 15 fF load |

Cell and net delays are derated by 5% early and late.

| Figure | Value |
| --- | --- |
| setup slack, slow | 0.436 ns |
| hold slack, slow | 0.749 ns |
| setup slack, fast | 3.570 ns |
| hold slack, fast | 0.198 ns |
| routing violations | 0 |
| LVS (Magic and netgen) | circuits match |
| power at tt, OpenSTA's default activity | 14.47 mW |

The figures come from the flow bench in the CI run of dfed795 (routed logic), with trim tracking and the band step of 66 in the logic. CAL's null search lies on the path to the trim, which took the setup slack at slow from 1.085 ns in the CI run of e6879b2 to 0.374 ns in that of 0e05a11. The flow pads each cell by two sites in global placement and one in detailed placement, which leaves the router room to reach the pins on met1: its first pass left 3,299 errors against 4,661, and the bench took 31.6 CPU minutes in that CI run against 63.4 in the run of c3ad36d without the padding (`doc/notes/flow-cost.md`). The routed design holds 63,692 µm² of standard cells at 45% of a 142,227 µm² die (the flow's final report). The power is an estimate with OpenSTA's default activity, not a simulated workload. It is over the plan's 1 mW for the logic. In the run of aa0504d the clock tree (80 clkbuf_16 cells) and the 562 flip-flops alone took 3.4 mW (budget_logic_power in `signoff/pending`, `doc/notes/flow-logic-power.md`).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| layout/ | ring.py, the gdstk script that draws the ring cell (`make gds` writes build/gds/ring.gds) |
| circuits/ | one SPICE subcircuit a block, the shared subcells (saff, tspc, phasebuf), the analog top ilcm_analog.sp, and make_dac.py, which writes dac.sp |
| rtl/ | the logic ilcm_ctrl in SystemVerilog, and its co-simulation wrapper and Verilator shim in rtl/cosim/ |
| flow/ | the logic's OpenROAD flow: run.sh, config.mk, the constraints, the post-tree repair script, and the Magic and netgen scripts of its LVS |
| model/ | the edge-by-edge model of the ring, injection, TDC and counter, and its closed loop with the logic through cocotb and Icarus |
| benches/ | the sign-off benches (tuning, vreg, dac, sampler, injection, dnl, loop, model, logic, flow), the ring's reach deck in benches/decks/, the decks that injection and dnl share, and the behavioural loop |
| ilcm/ | measurement code (waveforms, phase noise and jitter estimates), the logic's band step as the benches read it (codes.py), the ngspice runner that the benches share, and its deck cache, which runs a deck that two benches share once (build/deck-cache) |
| sizing/ | gm/ID and inverter delay tables from kit sweeps, with their generator |
| studies/ | configurations of runs outside CI, such as band_hop.toml for `make band-hop` |
| signoff/ | the sign-off configurations (ilcm.toml for the IP, ring.toml for the drawn ring), the locked limits and the pending list |
| doc/ | design review, register map, lock sequence guide, model and noise guides, design notes, plots and their scripts |
| tests/ | pytest tests of the measurements and the logic, with the logic's Icarus testbenches in tests/logic/ |
