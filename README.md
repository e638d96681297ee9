# polyphase-ilcm

polyphase-ilcm is an injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and multiplies it by an integer ratio N of 12 to 16, giving 600 to 800 MHz in 50 MHz steps into a 100 fF clock tree, from 1.8 V ±5% over -40 to 125 °C.

A four-stage pseudo-differential ring, fed by 6-bit coarse and 7-bit fine current-steering DACs, is acquired by a counter-based all-digital PLL whose TDC is the ring's own eight phases. Injection then takes over: every reference edge becomes a short pulse that shorts the first ring stage, a sense-amplifier flop clocked by a replica of that pulse reads the sign of the ring's detuning (bb), and a bang-bang integrator keeps the fine code on the reference.

```
 ref_in ─► refbuf ──ref_b──┬──► pulsegen ──inj──► ring: NMOS switch across stage 1
           └─clk_ctrl─►logic├──► tdc: 4 PMOS-input SA flops ◄── buffer A of each ring node
                            └──► counter: retimer ─► ckr ─► count capture
 bias ─vbp─► dac ─vring─► ring (4 stages, 8 nodes, 16 phase buffers) ─buffer B─► outbuf ─► clk_out (100 fF)
             ▲ coarse[5:0] fine[6:0]   trk_clk (trk_trim) ─► tracking SA flop ─► bb    └─clk_int─► counter
 logic (ilcm_ctrl, falling edge of clk_ctrl): phase detector, PI filter, tracking integrator, registers
```

## Results

Every row of the specification's limits is listed below with its figure. "Schematic" means the transistor netlists with junction areas and estimated wire loads, simulated in ngspice with the kit's models. No figure comes from an extracted layout yet, and there is no model yet. A row marked open stands in `signoff/pending` with its reason.

RESULTS_TABLE

The plan's own budgets, judged beside the specification's rows:

BUDGET_TABLE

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

SIM_COST

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block, the shared subcells (saff, tspc, phasebuf) and the analog top ilcm_analog.sp |
| rtl/ | the logic ilcm_ctrl in SystemVerilog, and its co-simulation wrapper and Verilator shim in rtl/cosim/ |
| benches/ | the sign-off benches (tuning, dac, sampler, loop) and the behavioural loop |
| ilcm/ | measurement code and the ngspice runner that the benches share |
| sizing/ | gm/ID and inverter delay tables from kit sweeps, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, register map, lock sequence rules, design notes, plots |
| tests/ | pytest tests of the measurements and the logic |
