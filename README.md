# polyphase-ilcm

polyphase-ilcm is an injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and multiplies it by an integer ratio N of 12 to 16, giving 600 to 800 MHz in 50 MHz steps into a 100 fF clock tree, from 1.8 V ±5% over -40 to 125 °C.

A four-stage pseudo-differential ring, fed by 6-bit coarse and 7-bit fine current-steering DACs, is acquired by a counter-based all-digital PLL whose TDC is the ring's own eight phases. Injection then takes over: every reference edge becomes a short pulse that shorts the first ring stage, a sense-amplifier flop clocked by a replica of that pulse reads the sign of the ring's detuning (bb), and a bang-bang integrator keeps the fine code on the reference.

```
 ref_in ─► refbuf ──ref_b──┬──► pulsegen ──inj──► ring: NMOS switch across stage 1
           └─clk_ctrl─►logic├──► tdc: 4 PMOS-input SA flops ◄── buffer A of each ring node
                            └──► counter: retimer ─► ckr ─► count capture
 bias ─vbp─► dac ─idac─► vreg ─vring─► ring (4 stages, 8 nodes, 16 phase buffers) ─buffer B─► outbuf ─► clk_out (100 fF)
             ▲ coarse[5:0] fine[6:0]   trk_clk (trk_trim) ─► tracking SA flop ─► bb    └─clk_int─► counter
 logic (ilcm_ctrl, falling edge of clk_ctrl): phase detector, PI filter, tracking integrator, registers
```

## Results

Every row of the specification's limits is listed below with its figure. "Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated in ngspice with the kit's models. No figure comes from an extracted layout yet. The logic bench row comes from the edge-by-edge model closed around the logic in Icarus. A row marked open stands in `signoff/pending` with its reason.

All figures come from one CI run of `make check` on a fresh clone, which ran `signoff run signoff/ilcm.toml` on the schematic, except the loop rows. Those come from single runs of `signoff sim signoff/ilcm.toml loop --corner CORNER --at ratio=N` on the merged circuits (regulated vring, 6-bit trim), and a corner or ratio not named in a row was not run on them. Where a row holds at several corners or ratios, the worst figure is given.

| Row | Limit | Figure | Source and run | Status |
| --- | --- | --- | --- | --- |
| range_low | f(0,0) at most 600 MHz | 540.9 MHz (fast) | schematic, tuning bench, tt, slow, fast | met |
| range_high | f(63,127) at least 800 MHz | 1063.3 MHz (slow) | schematic, tuning bench, tt, slow, fast | met |
| band_overlap | at least 0.25 of the fine range | 0.381 (fast) | schematic, tuning bench, tt, slow, fast | met |
| fine_step | at most 0.06% | 0.0287% (fast) | schematic, tuning bench, tt, slow, fast | met |
| tdc_dnl | at most 0.3 LSB, 10 mismatch samples | none | dnl bench, samples not run | open |
| tdc_dnl_corners | at most 0.3 LSB, every corner | 0.111 LSB (tt), 0.103 (slow), 0.089 (fast) | schematic, dnl bench, `signoff sim ... dnl --samples 0` at each corner; fast re-read from its own waveforms after a fix of the DNL binning | met |
| lock_tt | 10 of the last 10 cycles locked, tt | 10 at N = 16 | schematic, loop bench, tt, N = 16 | met |
| lock_all | 10 of 10, every corner | 10 at tt and slow (N = 16) | schematic, loop bench, tt and slow, N = 16 | open |
| edge_deviation | at most 20 ps peak to peak | 22.27 ps (tt), 13.22 ps (slow), N = 16 | schematic, loop bench, tt and slow, N = 16 | open |
| reference_spur | at most -35 dBc | -33.33 dBc (tt), -36.87 dBc (slow), N = 16 | schematic, loop bench, tt and slow, N = 16 | open |
| power | at most 7 mW, tt, 800 MHz | 3.226 mW | schematic, loop bench, tt, N = 16 | met |
| edge_deviation_stretch | at most 10 ps, slow, extracted | 13.22 ps on the schematic, no extracted ring yet | schematic, loop bench, slow, N = 16 | stretch, gates nothing |
| lock_time | at most 20 us | none | model not built | open |
| random_jitter | at most 10 ps rms | none | model not built | open |
| model_agreement | within 20% | 9.66% (tt), 1.46% (slow), N = 16 | model with the loop's own correction curve against the schematic, loop bench, tt and slow, N = 16 | open |
| logic_bench | no failed case | 0 failed cases of 26 | model and logic, logic bench, `python3 -m benches.logic` | met |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | at least 0 ns | none | flow script not built | open |
| route_violations | none | none | flow script not built | open |
| dac_msb_dnl (plan budget) | at most 0.25 LSB, 10 mismatch samples | 0.101 LSB | schematic, dac bench, tt | met |
| sampler_resolve (plan budget) | 2 mV within 2 ns | 0.354 ns at 0.4 to 0.6 of 1.068 V | schematic, sampler bench, fast | met |

The plan's own budgets, judged beside the specification's rows:

| Budget | Plan | Figure | Source and run |
| --- | --- | --- | --- |
| f(0,0), fast corner | at most 560 MHz | 540.9 MHz | schematic, tuning bench |
| f(63,127), slow corner | at least 1000 MHz | 1063.3 MHz | schematic, tuning bench |
| f(32,64) spread over the corners | at most 1.35 | 1.09 (825.9 to 899.8 MHz) | schematic, tuning bench; crossings not run |
| range at one corner | at least 2.4 | 2.04 to 2.21 | schematic, tuning bench (missed) |
| fine step with mismatch | at most 0.035% | 0.0287% nominal, 0.032% with the worst DNL | schematic, tuning and dac benches |
| band overlap | at least 37% | 38.1 to 39.0% | schematic, tuning bench |
| DAC power with steered-off current | 1.3 mW | 2.06 to 2.24 mW | schematic, tuning bench (missed) |
| bias power | 0.2 mW | 0.14 to 0.15 mW | schematic, tuning bench |
| vring at the highest code | at most VDD - 0.35 V | 1.366 V at slow (limit 1.36 V) | schematic, tuning bench (missed by 6 mV) |

Budgets that the schematic misses stand in `signoff/pending` as the project's own rows. The design notes in `doc/notes/` record every design failure met so far, with its cause and fix, and `doc/notes/edge-deviation-attempts.md` records the attempts on the two open loop rows.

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

The loop bench runs in four steps at each corner and ratio. The zero-detuning search of the injection bench, on the injection deck (reference buffer, pulse generator, bias, DAC, regulator and ring, with the TDC and output buffer as loads) with injection off, finds the zero-detuning code and leaves the regulator's settled state. The injection bench's correction curve is then measured at that code, and gives β and the curve that the model uses. CAL runs next through the co-simulated logic on the same deck, started in CAL at that code with the trim at 32. Its run stops once the fine code moves or injection turns off, because either shows that the logic has left CAL, and it lasts at most 44 cycles, enough to reach either end of the trim and fail there. Last, the whole deck (the counter alone 231 transistors) starts in tracking eight codes above the zero-detuning code with the calibrated trim and the reference 100 ps late, runs 40 reference cycles, takes a 100 ps reference phase step and runs 12 more. Both the CAL and the loop runs place the falling crossing of stage 1 in the injection pulse, which is the crossing that the logic's phase target takes (see the note on the wrong injection crossing). The edge-by-edge model is then started from the loop's state at edge 40 (codes, integrator, trim and phase error), with its zero detuning at the loop's mean code over cycles 31 to 40, the fine gain that the search measured and the correction curve of this run, and takes the same step. At each of the 12 edges after the first late one, the output's phase move is read as a fraction of the step, and agreement_pct is the largest difference between the two responses in percent of the step. The bench prints the CPU minutes of each step and in all.

The transient uses the trap method with at most 1/60 of an output period a step. The table gives the runs of `signoff sim signoff/ilcm.toml loop --corner CORNER --at ratio=N` on the schematic, with the logic co-simulated, while other simulations shared the machine.

| Corner, N | Points a ring cycle | Rejected | Iterations a point | ms a point | Search | CAL | Loop | Bench in all |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 16 | 71.9 | 18.1% | 4.65 | 18.5 | 2.35 min | 4.14 min | 18.78 min | 28.38 min |
| slow, 16 | 64.1 | 7.9% | 4.15 | 15.6 | 2.13 min | 3.37 min | 14.06 min | 22.63 min |

The rest of each bench's time goes to the correction curve (2.2 CPU minutes at tt), the two timing runs and the model. CAL ran 24 cycles at tt and 22 at slow before its run stopped. CPU time a point depends on what else runs, and both runs shared the machine with other simulations. A bounded copy of the tt deck took 12.0 ms a point on a quieter machine. Both benches exceed the 20-minute budget, and the specification's fallback (a behavioural settling run and ten transistor cycles) is not built for them yet. Before the fix in the note on the loop deck's operating point, the slow corner never left ngspice's transient operating point and the bench had not finished after 60 minutes.

The behavioural loop in `benches/behavioural/` (`make behavioural`) closes the same logic around behavioural ring, TDC, counter and DAC models in about 45 s. It is the settling run of the specification's fallback, should a corner's transistor loop take more than 30 minutes.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block, the shared subcells (saff, tspc, phasebuf), the analog top ilcm_analog.sp, and make_dac.py, which writes dac.sp |
| rtl/ | the logic ilcm_ctrl in SystemVerilog, and its co-simulation wrapper and Verilator shim in rtl/cosim/ |
| model/ | the edge-by-edge model of the ring, injection, TDC and counter, and its closed loop with the logic through cocotb and Icarus |
| benches/ | the sign-off benches (tuning, dac, sampler, injection, dnl, loop), the decks that injection and dnl share, and the behavioural loop |
| ilcm/ | measurement code and the ngspice runner that the benches share |
| sizing/ | gm/ID and inverter delay tables from kit sweeps, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, register map, lock sequence guide, design notes, plots |
| tests/ | pytest tests of the measurements and the logic, with the logic's Icarus testbenches in tests/logic/ |
