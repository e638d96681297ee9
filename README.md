# polyphase-ilcm

polyphase-ilcm is an injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and multiplies it by an integer ratio N of 12 to 16, giving 600 to 800 MHz in 50 MHz steps into a 100 fF clock tree, from 1.8 V ±5% over -40 to 125 °C.

A four-stage pseudo-differential ring runs from a regulated supply whose level 6-bit coarse and 7-bit fine current-steering DACs set through a replica load. It is acquired by a counter-based all-digital PLL whose TDC is the ring's own eight phases. Injection then takes over: every reference edge becomes a short pulse that shorts the first ring stage, a sense-amplifier flop clocked from the pulse start through vring-supplied delay stages and a 6-bit trim reads the sign of the ring's detuning (bb), and a bang-bang integrator keeps the fine code on the reference. The logic's sequencer takes the IP from reset to a locked clock and calibrates the trim itself.

```
 ref_in ─► refbuf ──ref_b──┬──► pulsegen ──inj──► ring: transmission gate across stage 1
           └─clk_ctrl─►logic├──► tdc: 4 PMOS-input SA flops ◄── buffer A of each ring node
                            └──► counter: retimer ─► ckr ─► count capture
 bias ─vbp─► dac ─idac─► vreg (replica, amplifier, pass device) ─vring─► ring (4 stages, 8 nodes, 16 phase buffers) ─buffer B─► outbuf ─► clk_out (100 fF)
             ▲ coarse[5:0] fine[6:0]   trk_clk (pulse start + vring delay + trk_trim[5:0]) ─► tracking SA flop ─► bb, clk_int ─► counter
 logic (ilcm_ctrl, falling edge of clk_ctrl): sequencer, band search, phase detector, PI filter, tracking integrator, CAL, lock detect, registers
```

## Results

Every row of the specification's limits is listed below with its figure. "Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated in ngspice with the kit's models. No figure comes from an extracted layout yet. "Model" means the edge-by-edge model, with its parameters measured by the model bench at the same corner, closed around the logic in Icarus. A row marked open stands in `signoff/pending` with its reason.

All figures come from one run of `.ci/run` on a fresh clone of commit 214bf8f with an empty HOME (`signoff run signoff/ilcm.toml`), unless a row says otherwise. Where a row holds at several corners or ratios, the worst figure is given, with the corner.

| Row | Limit | Figure | Source and run | Status |
| --- | --- | --- | --- | --- |
| range_low | f(0,0) at most 600 MHz | 534.8 MHz (slow); 499.6 (tt), 427.3 (fast) | schematic, tuning bench | met |
| range_high | f(63,127) at least 800 MHz | 1070.9 MHz (slow); 1111.2 (tt), 1151.1 (fast) | schematic, tuning bench | met |
| band_overlap | at least 0.25 of the fine range | 0.466 (slow) | schematic, tuning bench | met |
| fine_step | at most 0.06% | 0.0489% (fast); 0.0358% (tt), 0.0303% (slow) | schematic, tuning bench | met |
| tdc_dnl | at most 0.3 LSB, 10 mismatch samples | 0.295 LSB (worst sample, tt) | schematic, dnl bench, fixed-seed mismatch | met |
| tdc_dnl_corners | at most 0.3 LSB, every corner | 0.287 LSB (slow); 0.174 (tt), 0.178 (fast) | schematic, dnl bench | met |
| lock_tt | 10 of the last 10 cycles locked, tt | 10 at N = 12, 10 at N = 16 | schematic, loop bench, tt | met |
| lock_all | 10 of 10, every corner | 10 at every corner and ratio | schematic, loop bench | met |
| edge_deviation | at most 20 ps peak to peak | 114.4 ps (tt, N = 12); 17.9 (tt, N = 16), 97.6 and 37.1 (slow), 54.5 and 20.4 (fast) | schematic, loop bench | open |
| reference_spur | at most -35 dBc | -23.4 dBc (tt, N = 12); -41.4 (tt, N = 16), -25.3 and -28.7 (slow), -30.8 and -39.5 (fast) | schematic, loop bench | open |
| power | at most 7 mW, tt, 800 MHz | 3.30 mW | schematic, loop bench, tt, N = 16 | met |
| edge_deviation_stretch | at most 10 ps, slow, extracted | 97.6 and 37.1 ps on the schematic | schematic, loop bench, slow | stretch, gates nothing |
| lock_time | at most 20 us | 14.46 us (tt); not measured at slow and fast | model, model bench | open |
| random_jitter | at most 10 ps rms | 6.97 ps rms (tt), an estimate from simulated sensitivities and device noise; not measured at slow and fast | model, model bench | open |
| model_agreement | within 20% | 669.7% (tt, N = 16); 123.8% (tt, N = 12), 7.8% and 5.9% (slow), 9.9% and 14.1% (fast) | model against schematic, loop bench | open |
| logic_bench | no failed case | 0 failed of 28 cases and the reset test | model and logic, logic bench | met |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | at least 0 ns | none | flow script not built | open |
| route_violations | none | none | flow script not built | open |
| injection_beta (project) | at least 0.85 | 0.697 (tt, N = 12); 0.898 (tt, N = 16), 0.966 to 0.994 (slow, fast) | schematic, injection bench | open |
| injection_trim_code (project) | 8 to 55 | 52 (slow, N = 12); 11 to 42 elsewhere | schematic, injection bench | met |
| injection_zero_shift (project) | at most 1 code | 3.21 (tt, N = 12); 1.96 (slow, N = 12), 0.002 to 0.90 elsewhere | schematic, injection bench | open |
| dac_msb_dnl (project) | at most 0.25 LSB, 10 mismatch samples | 0.125 LSB | schematic, dac bench, tt | met |
| sampler_resolve (project) | 2 mV within 2 ns | 0.345 ns | schematic, sampler bench, fast | met |

The plan's own budgets that the schematic misses stand in `signoff/pending` as the project's own rows (budget_*), with their figures. The block benches at the crossings of the corners are recorded in `doc/crossings.md`: the tuning range misses there, because the bias current follows resistor spread and temperature. The design notes in `doc/notes/` record every design failure met so far, with its cause and fix.

## Getting started

The project needs the sign-off command `signoff`, installed on the machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Run the locked loop at the typical corner and ratio 16, which prints its figures:

```
make sim
```

Run the test command, which builds the co-simulation library from source, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`:

```
make check
```

`.ci/run` installs the Python packages of `requirements.txt` and runs `make check`.

## Simulation cost

The loop bench runs in three steps at each corner and ratio. A search on a free-running deck (bias, DAC, ring, with the TDC and output buffer as its loads) finds the zero-detuning code. CAL then runs through the co-simulated logic on the injection deck, which is the search deck plus the reference buffer and pulse generator, started in CAL at that code. Last, the whole deck (709 transistors, the counter alone 231) starts in tracking eight codes above the zero-detuning code with the calibrated trim and the reference 100 ps late, runs 40 reference cycles, takes a 100 ps reference phase step and runs 12 more. The edge-by-edge model is then started from the loop's state at edge 40 (codes, integrator, trim and phase error), with its zero detuning at the loop's mean coarse and fine code over cycles 31 to 40 and the fine gain that the search fitted over the codes it ran in the band, and takes the same step. At each of the 12 edges after the first late one, the output's phase move is read as a fraction of the step, and agreement_pct is the largest difference between the two responses in percent of the step. The bench prints the CPU minutes of each step and in all.

The transient uses the trap method with at most 1/50 of an output period a step in every deck of the bench, and ngspice's own trtol of 7 also in the decks with the co-simulated logic (the note on the loop bench cost gives the cost with this step). The table gives the loop benches of the CI run of 214bf8f (schematic, with the logic co-simulated), which still stepped at 1/60 with trtol 1 and shared eight cores with the other benches of that run and with a crossing run (two more ngspice processes).

| Corner, N | Points a ring cycle | Rejected | Iterations a point | ms a point | Search | CAL | Whole deck | Bench in all |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12 | 84.0 | 23.1% | 4.94 | 21.7 | 3.3 min | 5.8 min | 19.2 min | 27.9 min |
| tt, 16 | 72.3 | 18.3% | 4.66 | 19.6 | 2.5 min | 7.6 min | 19.9 min | 29.8 min |
| slow, 12 | 71.1 | 15.8% | 4.51 | 17.6 | 2.8 min | 5.6 min | 13.2 min | 22.0 min |
| slow, 16 | 64.5 | 8.4% | 4.18 | 18.7 | 1.8 min | 4.2 min | 17.0 min | 23.4 min |
| fast, 12 | 97.6 | 24.9% | 5.15 | 20.1 | 3.0 min | 8.8 min | 20.7 min | 33.1 min |
| fast, 16 | 83.7 | 23.9% | 5.08 | 19.1 | 2.1 min | 7.8 min | 22.5 min | 34.2 min |
Every loop bench exceeds the plan's 20 CPU minutes (budget_loop_cpu in `signoff/pending`), and the specification's fallback is not built. A bounded copy of the tt deck took 12.0 ms a point on a quieter machine, so about 40% of the CPU time above is the load of the shared machine. The fast corner costs the most a cycle, because its faster edges make about a quarter of the steps fail the truncation error test. Before the fix in the note on the loop deck's operating point, the slow corner never left ngspice's transient operating point.

The CI run of 214bf8f started at 16:44 and ran its benches side by side on eight cores, with a crossing run of two more ngspice processes beside it. The tuning and dnl benches ran first, the loop benches started about 25 minutes in and ended about 70 minutes in, and the planted faults ran after them, so the whole run took longer than the 60 minutes of wall time that the plan allows. This stands in `signoff/pending` as budget_ci_time. The loop benches set the time: each takes 22 to 33 CPU minutes. CI's own limit is 120 minutes.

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
