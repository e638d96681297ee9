# polyphase-ilcm

polyphase-ilcm is an injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and multiplies it by an integer ratio N of 12 to 16, giving 600 to 800 MHz in 50 MHz steps into a 100 fF clock tree, from 1.8 V ±5% over -40 to 125 °C.

A four-stage pseudo-differential ring runs from a regulated supply whose level 6-bit coarse and 7-bit fine current-steering DACs set through a replica load. It is acquired by a counter-based all-digital PLL whose TDC is the ring's own eight phases. Injection then takes over: every reference edge becomes a short pulse that shorts the first ring stage, a sense-amplifier flop, clocked ahead of the pulse through vring-supplied delay stages and a 6-bit trim, reads the crossing of stage 1 that precedes the pulse and so the sign of the ring's detuning (bb), and a bang-bang integrator keeps the fine code on the reference. The logic's sequencer takes the IP from reset to a locked clock and calibrates the trim itself.

```
 ref_in ─► refbuf ──ref_b──┬──► pulsegen ──inj──► ring: transmission gate across stage 1
           └─clk_ctrl─►logic├──► tdc: 4 PMOS-input SA flops ◄── buffer A of each ring node
                            └──► counter: retimer ─► ckr ─► count capture
 bias ─vbp─► dac ─idac─► vreg (replica, amplifier, pass device) ─vring─► ring (4 stages, 8 nodes, 16 phase buffers) ─buffer B─► outbuf ─► clk_out (100 fF)
             ▲ coarse[5:0] fine[6:0]   trk_clk (ref_b + vring delay + trk_trim[5:0], ahead of inj) ─► tracking SA flop ─► bb, clk_int ─► counter
 logic (ilcm_ctrl, falling edge of clk_ctrl): sequencer, band search, phase detector, PI filter, tracking integrator, CAL, lock detect, registers
```

## Results

Every row of the specification's limits is listed below with its figure. "Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated in ngspice with the kit's models. No figure comes from an extracted layout yet. "Model" means the edge-by-edge model, with its parameters measured by the model bench at the same corner, closed around the logic in Icarus. A row marked open stands in `signoff/pending` with its reason.

All figures come from one run of `.ci/run` on a fresh clone of commit 22e2e48 with an empty HOME (`signoff run signoff/ilcm.toml`), unless a row says otherwise. The injection rows at tt and N = 16 come from `signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16` on commit f390256, because in that CI run the bench's line fit about the null never settled there (`doc/notes/null-fit-cycle.md`). A second fresh-clone run of `.ci/run` on commit d6918d9, which has the mended fit, gave the same figure for every row, measured those injection rows as given, and ended SIGNOFF OPEN. Where a row holds at several corners or ratios, the worst figure is given, with the corner.

| Row | Limit | Figure | Source and run | Status |
| --- | --- | --- | --- | --- |
| range_low | f(0,0) at most 600 MHz | 539.6 MHz (slow); 504.8 (tt), 435.8 (fast) | schematic, tuning bench | met |
| range_high | f(63,127) at least 800 MHz | 1072.9 MHz (slow); 1113.7 (tt), 1153.5 (fast) | schematic, tuning bench | met |
| band_overlap | at least 0.25 of the fine range | 0.4665 (slow) | schematic, tuning bench | met |
| fine_step | at most 0.06% | 0.0465% (fast); 0.0348% (tt), 0.0296% (slow) | schematic, tuning bench | met |
| tdc_dnl | at most 0.3 LSB, 10 mismatch samples | 0.217 LSB (sample 2); 0.106 to 0.207 in the other nine | schematic, dnl bench, fixed-seed mismatch | met |
| tdc_dnl_corners | at most 0.3 LSB, every corner | 0.162 LSB (slow); 0.113 (tt), 0.142 (fast) | schematic, dnl bench | met |
| lock_tt | 10 of the last 10 cycles locked, tt | 10 at N = 12, 10 at N = 16 | schematic, loop bench, tt | met |
| lock_all | 10 of 10, every corner | 10 at every corner and ratio | schematic, loop bench | met |
| edge_deviation | at most 20 ps peak to peak | 30.18 ps (fast, N = 12); 14.03 (fast, N = 16), 15.46 and 12.91 (tt), 6.19 and 8.76 (slow) | schematic, loop bench | open at fast, N = 12 |
| reference_spur | at most -35 dBc | -40.66 dBc (fast, N = 16); -45.24 (fast, N = 12), -42.32 and -43.09 (tt), -56.79 and -43.37 (slow) | schematic, loop bench | met |
| power | at most 7 mW, tt, 800 MHz | 3.32 mW | schematic, loop bench, tt, N = 16 | met |
| edge_deviation_stretch | at most 10 ps, slow, extracted | 6.19 and 8.76 ps on the schematic | schematic, loop bench, slow | stretch, gates nothing |
| lock_time | at most 20 us | 14.60 us (slow); 14.46 (tt), 13.66 (fast) | model, model bench | met |
| random_jitter | at most 10 ps rms | 9.98 ps rms (fast); 7.33 (tt), 5.36 (slow), an estimate from simulated sensitivities and device noise | model, model bench | met, no margin at fast |
| model_agreement | within 20% | 14.4% (fast, N = 12); 6.4% (fast, N = 16), 3.5 and 6.9% (tt), 6.5 and 4.2% (slow) | model against schematic, loop bench | met |
| logic_bench | no failed case | 0 failed of 28 cases and the reset test | model and logic, logic bench | met |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | at least 0 ns | none | flow script not built | open |
| route_violations | none | none | flow script not built | open |
| injection_beta (project) | at least 0.85 | 0.945 (tt, N = 12); 0.948 (tt, N = 16), 0.950 and 0.965 (slow), 1.065 and 1.250 (fast) | schematic, injection bench | met |
| injection_trim_code (project) | 8 to 55 | no single flip at fast, N = 12 (bb changes sign 7 times over codes 33 to 39); 35 and 10 (tt), 47 and 26 (slow), 10 (fast, N = 16) | schematic, injection bench | open at fast, N = 12 |
| injection_zero_shift (project) | at most 1 code | 0.499 (fast, N = 16); 0.005 to 0.090 elsewhere | schematic, injection bench | met |
| dac_msb_dnl (project) | at most 0.25 LSB, 10 mismatch samples | 0.125 LSB | schematic, dac bench, tt | met |
| sampler_resolve (project) | 2 mV within 2 ns | 0.345 ns | schematic, sampler bench, fast | met |

The tracking sampler is clocked ahead of the injection pulse and reads the crossing of stage 1 that precedes it, so it sees the whole of the ring's drift, and the loop settles within 0.3 codes of zero detuning at every corner and ratio (`doc/notes/tracking-clock-before-injection.md`). Before, it read stage 1 after the pulse had corrected it and saw only (1 - beta)/beta of the drift. At the fast corner the ring held by the pulse still moves by up to 24 ps from one reference cycle to the next near zero drift (`doc/notes/injection-wander-fast.md`), which sets the edge deviation at N = 12 and leaves the injection bench no single trim code there. The TDC's stage-1 flop is clocked about 17 ps late to offset the injection switch's load on stage 1 (`doc/notes/tdc-dnl-switch-load.md`).

CAL ends at trims of 3 to 5 at N = 16 at tt and fast, near the bottom of the 6-bit range, and the sampler's offset moves by 8.6 to 12.2 ps between -40 and 125 °C at a fixed trim, so the trim found at one end of the temperature range cannot be kept at the other (review_trim_temperature, `doc/crossings.md`).

The plan's own budgets that the schematic misses stand in `signoff/pending` as the project's own rows (budget_*), with their figures. The block benches at the crossings of the corners are recorded in `doc/crossings.md`: the tuning range misses there, because the bias current follows resistor spread and temperature. The design notes in `doc/notes/` record every design failure met so far, with its cause and fix.

## Getting started

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Run the locked loop at the typical corner and ratio 16:

```
make sim
```

The bench's progress (the zero-detuning search, CAL cycle by cycle, the loop's trace) is shown as it runs, from `build/sim/spec/loop/tt_ratio_16.0/command.log`, and signoff prints the figures at the end. The run takes about 20 minutes of wall time on a fast 8-core machine and up to 45 minutes on a machine 2.6 times slower, at about 35 CPU minutes on the machine of the CI run below. It keeps two ngspice processes busy while the correction curve runs beside CAL and the whole deck.

Run the test command, which builds the co-simulation library from source, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`:

```
make check
```

`.ci/run` installs the Python packages of `requirements.txt`, runs `make check`, and prints its wall time and the CPU time of every process that it ran.

## Simulation cost

The loop bench runs in three steps at each corner and ratio. A search on a free-running deck (bias, DAC, ring, with the TDC and output buffer as its loads) finds the zero-detuning code. CAL then runs through the co-simulated logic on the injection deck, which is the search deck plus the reference buffer and pulse generator, started in CAL at that code. Last, the whole deck (709 transistors, the counter alone 231) starts in tracking eight codes above the zero-detuning code with the calibrated trim and the reference 100 ps late, runs 40 reference cycles, takes a 100 ps reference phase step and runs 12 more. The edge-by-edge model is then started from the loop's state at edge 40 (codes, integrator, trim and phase error), with its zero detuning at the loop's mean coarse and fine code over cycles 31 to 40 and the fine gain that the search fitted over the codes it ran in the band, and takes the same step. At each of the 12 edges after the first late one, the output's phase move is read as a fraction of the step, and agreement_pct is the largest difference between the two responses in percent of the step. The bench prints the CPU minutes of each step and in all.

The transient uses the trap method with at most 1/50 of an output period a step in every deck of the bench, ngspice's own trtol of 7 also in the decks with the co-simulated logic (set by `xtrtol`, because XSPICE forces trtol to 1), and saves only the vectors that the bench reads (`doc/notes/loop-cost.md`). The table gives the loop benches of the CI run of 22e2e48 (schematic, with the logic co-simulated), which shared eight cores with the other benches of that run.

| Corner, N | Points a ring cycle | Rejected | Iterations a point | ms a point | Search | CAL (cycles) | Whole deck | Bench in all |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 52.5 | 3.5% | 4.65 | 14.1 | 2.3 min | 1.5 min (13) | 7.8 min | 12.5 min |
| tt, 16 | 51.5 | 1.8% | 4.32 | 15.6 | 1.6 min | 4.2 min (38) | 11.3 min | 18.0 min |
| slow, 12 | 51.5 | 0.1% | 4.22 | 12.7 | 2.3 min | 2.0 min (27) | 6.9 min | 12.4 min |
| slow, 16 | 51.1 | 0.1% | 4.09 | 12.7 | 1.9 min | 2.1 min (21) | 9.1 min | 14.4 min |
| fast, 12 | 53.3 | 4.3% | 5.41 | 17.8 | 2.8 min | 1.3 min (13) | 10.0 min | 15.4 min |
| fast, 16 | 52.1 | 3.8% | 4.95 | 16.2 | 2.6 min | 4.5 min (40) | 11.9 min | 19.9 min |

Every loop bench kept within the plan's 20 CPU minutes in that run, but fast at N = 16 only just, because CAL there walks the trim from 32 down to 5 and takes 40 cycles. With four loop benches side by side on the same machine it took 23.5 minutes, so it stands in `signoff/pending` as budget_loop_cpu. The specification's fallback is not built. The rest of each bench's time goes to the timing decks and the model.

The CI run of 22e2e48 (a fresh clone, an empty HOME, eight cores) took 48 minutes of wall time and 284 CPU minutes (user and system time of `.ci/run`), against the plan's 60 minutes and about 200 CPU minutes. Its specification check took 36 minutes and its planted faults 12 minutes. The run of d6918d9 took 52 minutes (3094 s for `make check`) and 311 CPU minutes, with the specification check at 37 minutes and the faults at 14. The model bench runs its decks on two workers, so signoff's rerun of it under the bias-core fault at three corners takes about 7 minutes a corner. The CPU time stands in `signoff/pending` as budget_ci_time. CI's own limit is 120 minutes.

The behavioural loop in `benches/behavioural/` (`make behavioural`) closes the same logic around behavioural ring, TDC, counter and DAC models in about 45 s. It is the settling run of the specification's fallback, should a corner's transistor loop take more than 30 minutes.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block, the shared subcells (saff, tspc, phasebuf), the analog top ilcm_analog.sp, and make_dac.py, which writes dac.sp |
| rtl/ | the logic ilcm_ctrl in SystemVerilog, and its co-simulation wrapper and Verilator shim in rtl/cosim/ |
| model/ | the edge-by-edge model of the ring, injection, TDC and counter, and its closed loop with the logic through cocotb and Icarus |
| benches/ | the sign-off benches (tuning, vreg, dac, sampler, injection, dnl, loop, model, logic), the decks that injection and dnl share, and the behavioural loop |
| ilcm/ | measurement code (waveforms, phase noise and jitter estimates) and the ngspice runner that the benches share |
| sizing/ | gm/ID and inverter delay tables from kit sweeps, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, register map, lock sequence guide, model and noise guides, design notes, plots and their scripts |
| tests/ | pytest tests of the measurements and the logic, with the logic's Icarus testbenches in tests/logic/ |
