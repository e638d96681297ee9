# polyphase-ilcm datasheet

polyphase-ilcm multiplies a 50 MHz reference by an integer ratio N of 12 to 16 and drives a 100 fF clock tree at 600 to 800 MHz from a 1.8 V supply on SKY130. It meets its tuning range at the three sign-off corners. At -40 °C on the tt process it does not reach 800 MHz (752.6 MHz), on the ff process at 1.71 V and 125 °C it does not reach 600 MHz (841.4 MHz), and at 125 °C on the tt process CAL fails at N = 12 (`signoff/pending`). A four-stage pseudo-differential ring runs from a regulated supply, vring, whose level the coarse and fine DACs set through a replica load. An all-digital PLL whose TDC is the ring's own eight phases acquires the frequency with injection off. Every reference edge then becomes a short pulse that shorts the first ring stage through a transmission gate, and a sampler clocked just ahead of that pulse reads the crossing of stage 1 that precedes it, which gives the sign of the ring's detuning, which a bang-bang integrator keeps at zero. The logic calibrates the sampler's timing itself at start-up.

Every figure on this page names the bench that made it and whether it comes from the model, the schematic (transistor netlists with junction areas and estimated wire loads, in ngspice with the PDK's models) or an extracted layout. The ring cell (the four stages, the injection switch, the tracking sampler and the sixteen phase buffers with their dummy loads) is drawn, and every deck that holds the ring simulates its extracted netlist (capacitance only), with the other blocks as schematics. Such figures are marked extracted. No other block is drawn yet.

## Pins

| Pin | Direction | Meaning |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 50 MHz CMOS reference |
| clk_out | output | 600 to 800 MHz into 100 fF, held low while out_en is low |
| rst_n | input | active-low reset of the logic; the sequence starts when it is released |
| addr[3:0], wdata[15:0], we, rdata[15:0] | register port | synchronous to clk_ctrl's falling edge, see `doc/registers.md` |

Inside the IP the analog top and the logic exchange these signals:

| Signal | From | Meaning |
| --- | --- | --- |
| clk_ctrl | analog | buffered reference, the logic's clock (falling edge) |
| coarse[5:0], fine[6:0] | logic | DAC codes |
| trk_trim[5:0] | logic | tracking sampler timing trim |
| bias_en, ring_en, inj_en, out_en | logic | power-down, injection and output enables |
| tdc[3:0], count[4:0], bb | analog | TDC state, captured count and detuning sign, stable from 5 ns after the reference edge to the next one |

## Operating modes

After reset the mode register reads 3 (sequence), and the sequencer takes the IP to a locked clock with no register write: BIAS, RING, SEARCH, ACQUIRE, INJECT, CAL, TRACK and LOCKED, where out_en rises and clk_out starts. Write the ratio within the BIAS time (6 us at the reset value), or later to restart the search. `doc/sequence.md` describes each state, the lock rule, loss of lock and FAIL.

| Mode | Name | Use |
| --- | --- | --- |
| 3 | sequence | reset value: the sequencer drives the codes, the trim and every enable |
| 0 | manual | bring-up: the written codes, trim and enables drive the analog top directly |
| 1 | acquire | bench: the PI loop runs from the manual codes, with the written enables |
| 2 | track | bench: with inj_en written, the bang-bang integrator runs from the manual codes |

### Bring-up in manual mode

Manual mode lets a test program step through the sequence by hand and read each block. The steps below follow the sequencer's own order, with the register addresses of the table under Registers:

1. Hold rst_n low, then release it, and write 0x0 = 0x0000 at once (mode 0, all enables off), before the BIAS time ends.
2. Write the ratio at 0x1, then 0x0 = 0x0004 (bias_en). Wait at least 6.5 us: the DAC current settles within one fine step in 4.54 to 6.13 us over the corners (model bench, CI run of dfed795).
3. Write the codes at 0x7 (coarse) and 0x8 (fine), then 0x0 = 0x000C (bias_en, ring_en). The ring runs free, and the TDC bits at 0xC follow its phase. Stepping coarse and fine gives the tuning curve. At 800 MHz a band moves the frequency by about 0.95% (the step that the dnl bench's search assumes, read from the extracted ring's tuning), and a fine code by 0.013% at tt (extracted ring, model bench in the CI run of c3ad36d, N = 16).
4. Write 0x0 = 0x000D (acquire mode, bias_en and ring_en) to let the PI loop find the phase from the manual codes. Read the codes it settles at from 0xB, and the phase error from 0xD.
5. Write the acquired codes back to 0x7 and 0x8, then write 0x0 = 0x001E (track mode, with inj_en). The bang-bang integrator now holds the fine code on the reference with injection on, and fine at 0xB dithers about the code where bb changes sign. Writing manual_trim at 0x9 moves the sampler's timing and so that code. CAL does the same search for the trim by itself in the sequence.
6. Write 0x0 = 0x003E (track mode, all four enables) to start clk_out.
7. Write 0x0 = 0x0103 to hand over to the sequencer, which starts at BIAS, with trim tracking on (bit 8).

### Registers

The full map is in `doc/registers.md`. These are the fields an integrator uses:

| Address | Field | Reset | Use |
| --- | --- | --- | --- |
| 0x0 [1:0] | mode | 3 | 0 manual, 1 acquire, 2 track, 3 sequence |
| 0x0 [5:2] | bias_en, ring_en, inj_en, out_en | 0 | enables in modes 0 to 2 |
| 0x0 [8] | trim_track | 1 | keep the sampler trim on the injection null in LOCKED |
| 0x1 [4:0] | ratio | 16 | N, 12 to 16; a write in mode 3 restarts the sequence at SEARCH, and a write outside 12 to 16 is ignored and sets ratio_error |
| 0x5 [15:8] | bias_time | 75 | BIAS time in units of 4 reference cycles (6 us) |
| 0x7, 0x8, 0x9 | manual_coarse, manual_fine, manual_trim | 32, 64, 32 | codes and trim in manual mode; CAL starts from manual_trim |
| 0xB | coarse, fine | | codes in use (read only) |
| 0xC | state, tdc, lock, range_error, calibration_error, crossing_moved, ratio_error | | status (read only) |

### Integration

- **Clocking:** the logic runs on the falling edge of clk_ctrl, the buffered reference, 10 ns after the reference edge. The register port (addr, wdata, we, rdata) is synchronous to that edge, so an SoC drives it from the reference domain.
- **Supply:** one 1.8 V supply, vdd and vss. The ring's own supply vring is regulated inside the IP.
- **Reference:** a CMOS clock at 50 MHz, with edges of about 200 ps, through at most 50 ohms. The input load is at most 10 fF.
- **Output:** clk_out drives 100 fF, and it stays low until LOCKED.
- **Status:** lock (0xC bit 8) shows the last 32 cycles met the lock rule. calibration_error or range_error with state FAIL means the IP stopped with out_en low, and only a ratio write or reset restarts it.

## Performance

The table gives each row of the specification at the three sign-off corners: tt (27 °C, 1.8 V), slow (ss, 125 °C, 1.71 V, high resistors and capacitors) and fast (ff, -40 °C, 1.89 V, low). Where a row holds at N = 12 and 16, both are given as N = 12 / N = 16. Every figure comes from the CI run of dfed795, a run of `.ci/run` on a fresh clone recorded in the README (it ended SIGNOFF OPEN for the IP), and the ring's reach from `signoff sim signoff/ring.toml reach` on commit fa278cc. The pulse generator timed by the ring and CAL's null search moved the loop, injection, model and flow figures against the CI run of e6879b2. Rows that miss their limit are marked, and stand in `signoff/pending`.

| Figure | Limit | tt | slow | fast | Source, bench |
| --- | --- | --- | --- | --- | --- |
| f(0,0) | at most 600 MHz | 440.0 MHz | 469.6 MHz | 384.4 MHz | extracted, tuning |
| f(63,127) | at least 800 MHz | 951.8 MHz | 923.6 MHz | 959.7 MHz | extracted, tuning |
| f(32,64) | none | 725.6 MHz | 729.1 MHz | 704.9 MHz | extracted, tuning |
| smallest band overlap | at least 0.25 | 0.4766 | 0.4667 | 0.4766 | extracted, tuning |
| largest fine step | at most 0.06% | 0.0334% | 0.0287% | 0.0421% | extracted, tuning |
| ring reach from a 1.36 V ring supply | at least 800 MHz | 985.5 MHz | 866.8 MHz | 1124.4 MHz | extracted, reach |
| TDC DNL, injection on | at most 0.3 LSB | 0.124 LSB | 0.161 LSB | 0.089 LSB | extracted, dnl |
| TDC DNL, worst of 10 mismatch samples | at most 0.3 LSB | 0.229 LSB (sample 3) | | | extracted, dnl |
| last ten cycles locked, N = 12 / 16 | 10 | 10 / 10 | 10 / 10 | 10 / 10 | extracted, loop |
| edge deviation, N = 12 / 16 | at most 20 ps | 9.75 / 6.23 ps | 5.31 / 5.22 ps | 13.41 / 13.86 ps | extracted, loop, track mode; the pulse that trim tracking leaves out in LOCKED is not in this figure |
| reference spur, N = 12 / 16 | at most -35 dBc | -57.92 / -58.18 dBc | -61.98 / -53.91 dBc | -49.29 / -61.08 dBc | extracted, loop, track mode; the pulse that trim tracking leaves out in LOCKED is not in this figure |
| supply power of the analog part, N = 12 / 16 | at most 7 mW at 800 MHz | 2.88 / 3.75 mW | 2.77 / 3.66 mW | 3.07 / 3.93 mW | extracted, loop |
| model against transistors after a 100 ps step, N = 12 / 16 | within 20% | 7.30 / 3.34% | 4.33 / 2.80% | 11.21 / 9.79% | model and extracted, loop |
| drift between pulses, cycles 31 to 40, N = 12 / 16 | within ±2 ps (project) | +0.22 / -0.75 ps | -0.94 / -1.45 ps | +6.01 (missed) / +0.05 ps | extracted, loop, track mode |
| lock time, reset release to LOCKED | at most 20 us | 15.06 us | 15.96 us | 14.16 us | model, model |
| random jitter, 10 kHz to 25 MHz, estimate | at most 10 ps rms, and the plan's 7.5 ps (project) | 4.64 ps | 3.43 ps | 5.14 ps | model, model |
| injection strength beta, N = 12 / 16 | at least 0.85 (project) | 0.889 / 0.956 | 1.086 / 0.889 | 1.065 / 0.947 | extracted, injection |
| sampler trim that nulls the offset, N = 12 / 16 | 8 to 55 (project) | 46 / 30 | 54 / 27 | 56 (missed) / 41 | extracted, injection |
| zero-drift code, injection on against off, N = 12 / 16 | at most 1 code (project) | 0.000 / 0.002 | 0.079 / 0.002 | 0.067 / 0.016 | extracted, injection |
| held crossing's largest move between reference cycles, N = 12 / 16 | at most 3 ps (project) | 0.13 / 0.41 ps | 0.41 / 0.20 ps | 2.30 / 6.19 ps (missed) | extracted, injection |
| largest step of the correction curve within 40 ps of the null, N = 12 / 16 | none | 20.59 / 18.24 ps | 20.32 / 15.10 ps | 18.28 / 15.38 ps | extracted, injection |
| CAL trim in the loop, N = 12 / 16 | none | 46 / 31 | 54 / 27 | 53 / 38 | extracted, loop |
| fine DAC DNL at the MSB, worst of 10 mismatch samples | at most 0.25 LSB (project) | 0.088 LSB | | | schematic, dac |
| sampler resolving 2 mV at the lowest vring | 2 ns (project) | | | 0.345 ns | schematic flop, sampler |
| logic bench failed cases | 0 | 2 of 34 (missed) | | | model and logic, logic |
| edge deviation after a band hop in LOCKED, N = 12 / 16 | at most 20 ps (project) | 9.69 / 8.3 ps | | | model and logic, logic |
| DAC current's move at a band hop | at most 0.5 fine steps (project) | 0.226 | 0.229 | 0.244 | schematic, dac |
| logic setup slack, 5% derate | at least 0 ns | | 0.436 ns | 3.570 ns | routed logic, flow |
| logic hold slack, 5% derate | at least 0 ns | | 0.749 ns | 0.198 ns | routed logic, flow |
| violations in the routed logic | 0 | 0 | | | routed logic, flow |

CAL ends with a null search that leaves out one pulse in three and moves the trim to where a pulse corrects nothing on average (`doc/sequence.md`). The pulse generator's chain of ring-stage copies sets trk_clk and both pulse edges from vchain, its own copy of the ring supply (`doc/notes/pulsegen-ring-timed.md`), and CAL now ends inside the trim at every corner and ratio. At fast and N = 12 the ring held by the pulse still moves from one reference cycle to the next near zero drift, by up to 2.3 ps, and the flip lies at trim 56, one code past the middle three quarters. On the schematic the sampler's offset moved by 8.6 to 12.2 ps between -40 and 125 °C at a fixed trim. With the previous pulse generator, on the drawn ring at N = 12 (loop and injection benches on the tt process, extracted), the flip moved 4 codes, about 4.9 ps (commit fba40d4). With the null search CAL ended at trim 42 at -40 °C and 55 at 125 °C (commit ac0d6b8), and each end's trim held edge deviation and spur at the other, but with its own trim at 125 °C the edge deviation was 29.13 ps against 20. With the pulse generator timed by the ring (injection bench at the crossings and `make trim-temperature` on commit 2ef0fb4, extracted ring) the flip lies near code 28 at -40 °C and above 63 at 125 °C on the tt process at N = 12, so CAL fails at 125 °C there. At -40 °C on the tt process the drawn ring does not reach 800 MHz (752.6 MHz at coarse 63, fine 64). Both runs are in `doc/crossings.md`.

## Power by block

At tt and N = 16 the analog part of the IP draws 3.75 mW from the supply in the loop bench, against the specification's 7 mW for the transistors. The logic comes on top of that. Its figure from the flow, 14.47 mW at tt (CI run of dfed795), uses OpenSTA's default switching activity on the inputs, propagated through the logic, not the activity of a simulated workload. Much of the logic (the band search, the phase detector and the PI filter) holds its values once locked. It is far over the plan's 1 mW (budget_logic_power in `signoff/pending`). In an earlier run of the flow (commit aa0504d, 15.75 mW in all) the clock tree and the flip-flops alone took 3.4 mW whatever the activity. The tuning bench gives the parts that it can separate:

| Block | Power at tt | Source, bench |
| --- | --- | --- |
| DAC, with its steered-off current | 0.410 mW | extracted, tuning |
| regulator (replica, amplifier, bias of the amplifier, the chain's second loop) | 0.340 mW | extracted, tuning |
| bias | 0.144 mW | extracted, tuning |
| ring, phase buffers, refbuf, pulsegen, TDC, counter and output buffer | 2.86 mW | extracted, loop less the three rows above |
| logic | 14.47 mW | routed logic, OpenSTA's report_power at tt with its default switching activity, flow bench |

## Lock sequence and time

The model bench runs the whole sequence from reset at each corner, with the edge-by-edge model of the ring closed around the logic and every parameter measured at that corner (ring gain per code, the injection's phase-correction curve and beta, bias settling). The BIAS time is set to the measured settling of the DAC current within one fine step.

| Corner | Bias settling (DAC current within one fine step) | Lock time, worst of N = 12 to 16 | Source |
| --- | --- | --- | --- |
| tt | 5.20 us | 14.56 us | model, model bench |
| slow | 6.02 us | 15.94 us | model, model bench |
| fast | 4.49 us | 13.64 us | model, model bench |

The register bias_time (reset value 300 cycles, 6 us) covers the measured settling at tt and fast. At slow the settling on the drawn ring is 6.13 us, 0.13 us past it (budget_bias_settling in `signoff/pending`; model bench, CI run of dfed795). The gate line's filter is bypassed while ring_en is low, so it does not lengthen BIAS, and as the bypass opens at the start of RING the DAC current moves by at most 0.60 of a fine step. The model bench sets its BIAS time from the measured settling, so its lock times include it. `doc/sequence.md` gives the cycles that each state takes.

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, never a measured jitter: ngspice has no periodic noise analysis and its devices are silent in transient. The model bench takes the ring's impulse sensitivity from 24 small charge kicks in one transient and each device's noise from `.noise` at 32 bias points of the ring's cycle, adds the supply, reference and output paths, and applies the injection's high-pass with the measured beta. `doc/noise.md` gives the method.

![Phase noise by source at tt, estimate](img/phase_noise_tt.png)

## Layout

The ring cell is drawn by `layout/ring.py` (`make gds`) and checked by `signoff run signoff/ring.toml`: the kit's KLayout rules and Magic's full rules, LVS by Magic and netgen, and capacitance extraction. It measures 1733.8 µm² (signoff's lvs figure). The eight ring nodes carry 13.6 to 19.3 fF of wiring each, the most on p1 and n1, which also hold the injection switch, and the sampler inputs 6.3 and 6.4 fF (`build/extracted/ring.spice`, commit 0fa73c3). From a 1.36 V ring supply the drawn ring runs at 866.8 MHz at slow, 985.5 MHz at tt and 1124.4 MHz at fast (the reach deck, extracted, `signoff sim signoff/ring.toml reach` on commit fa278cc), 0.74 to 0.77 of its bare schematic.

![Ring cell layout](img/ring_layout.png)

## Plots

![Tuning curves at tt](img/tuning_tt.png)

![Lock transient at tt, N = 16](img/lock_tt_ratio16.png)

`doc/plots.py` makes the tuning and lock plots (`make plots`) from the run folders of the last tuning and loop benches, and `doc/phase_noise_plot.py` the phase-noise plot from the model bench's run folder.
