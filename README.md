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

All figures come from one CI run of `make check` on a fresh clone, which ran `signoff run signoff/ilcm.toml` on the schematic. Where a row holds at several corners or ratios, the worst figure is given.

| Row | Limit | Figure | Source and run | Status |
| --- | --- | --- | --- | --- |
| range_low | f(0,0) at most 600 MHz | 540.9 MHz (fast) | schematic, tuning bench, tt, slow, fast | met |
| range_high | f(63,127) at least 800 MHz | 1063.3 MHz (slow) | schematic, tuning bench, tt, slow, fast | met |
| band_overlap | at least 0.25 of the fine range | 0.381 (fast) | schematic, tuning bench, tt, slow, fast | met |
| fine_step | at most 0.06% | 0.0287% (fast) | schematic, tuning bench, tt, slow, fast | met |
| tdc_dnl | at most 0.3 LSB, 10 mismatch samples | none | dnl bench, samples not run | open |
| tdc_dnl_corners | at most 0.3 LSB, every corner | 0.112 LSB (fast), 0.111 (tt), 0.103 (slow) | schematic, dnl bench, `signoff sim signoff/ilcm.toml dnl --samples 0` at each corner | met |
| lock_tt | 10 of the last 10 cycles locked, tt | 10 at N = 12, 10 at N = 16 | schematic, loop bench, tt | met |
| lock_all | 10 of 10, every corner | tt 10 and 10, fast 10 and 9 (N = 12 and 16); slow not finished within 60 minutes | schematic, loop bench, tt, slow, fast | open |
| edge_deviation | at most 20 ps peak to peak | 53.8 ps at N = 12, 133.8 ps at N = 16 (tt); 67.0 and 65.4 ps (fast) | schematic, loop bench | open |
| reference_spur | at most -35 dBc | -41.6 dBc at N = 12, -31.5 dBc at N = 16 (tt); -26.5 and -39.0 dBc (fast) | schematic, loop bench | open |
| power | at most 7 mW, tt, 800 MHz | 3.47 mW | schematic, loop bench, tt, N = 16 | met |
| edge_deviation_stretch | at most 10 ps, slow, extracted | none, the slow loop run did not finish | loop bench, slow | stretch, gates nothing |
| lock_time | at most 20 us | 22.6 us (tt), 23.5 us (slow), 21.2 us (fast) | model from the model bench, with BIAS set to the bias settling of 12.2 to 14.6 us | open |
| random_jitter | at most 10 ps rms | 10.3 ps (tt), 8.1 ps (slow), 13.8 ps (fast), estimates | model from the model bench (.noise and the ring's impulse sensitivity, schematic), see doc/noise.md | open |
| model_agreement | within 20% | none | model not built | open |
| logic_bench | no failed case | 2 failed cases of 25 (crossing_wrong, top_band_slow_gain) | model and logic, logic bench, `python3 -m benches.logic` | open |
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

The loop deck holds 709 transistors (the counter alone has 231) and the co-simulated logic. Its 40-cycle transient uses the trap method with at most 1/60 of an output period a step. In the CI run at tt, with the six loop runs and the other benches sharing eight cores, the transient took 72 points a ring cycle at N = 16 and 84 at N = 12, 16.3 and 17.0 ms a point, and 12.8 and 11.7 CPU minutes. The whole loop bench at tt and N = 16, with its search for the zero-detuning code, took 15.4 minutes of wall time. Run alone on an idle machine, the same transient took 10.7 to 11.9 ms a point and 8.3 to 8.5 CPU minutes (`signoff sim signoff/ilcm.toml loop --corner tt`). At the slow corner the same loop runs had not finished after 60 minutes, the bench's limit, so the specification's fallback (a behavioural settling run and ten cycles on transistors) is needed there. The whole CI run took 60 minutes of wall time on eight cores, most of it waiting for those two runs.

The behavioural loop in `benches/behavioural/` (`make behavioural`) closes the same logic around behavioural ring, TDC, counter and DAC models in about 45 s. It is the settling run should the transistor loop ever take more than 30 minutes a corner.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block, the shared subcells (saff, tspc, phasebuf), the analog top ilcm_analog.sp, and make_dac.py, which writes dac.sp |
| rtl/ | the logic ilcm_ctrl in SystemVerilog, and its co-simulation wrapper and Verilator shim in rtl/cosim/ |
<<<<<<< HEAD
| model/ | the edge-by-edge model of the ring, injection, TDC and counter, and its closed loop with the logic through cocotb and Icarus |
| benches/ | the sign-off benches (tuning, dac, sampler, loop, model, logic) and the behavioural loop |
| ilcm/ | measurement code (waveforms, phase noise and jitter estimates) and the ngspice runner that the benches share |
=======
| benches/ | the sign-off benches (tuning, dac, sampler, injection, dnl, loop), the decks that injection and dnl share, and the behavioural loop |
| ilcm/ | measurement code and the ngspice runner that the benches share |
>>>>>>> trkclk
| sizing/ | gm/ID and inverter delay tables from kit sweeps, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, register map, lock sequence guide, model and noise guides, design notes, plots and their scripts |
| tests/ | pytest tests of the measurements and the logic, with the logic's Icarus testbenches in tests/logic/ |
