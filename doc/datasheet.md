# polyphase-ilcm datasheet

polyphase-ilcm multiplies a 50 MHz reference by an integer ratio N of 12 to 16 and drives a 100 fF clock tree at 600 to 800 MHz, from 1.8 V ±5% over -40 to 125 °C on SKY130. A four-stage pseudo-differential ring runs from a regulated supply, vring, whose level the coarse and fine DACs set through a replica load. An all-digital PLL whose TDC is the ring's own eight phases acquires the frequency with injection off. Every reference edge then becomes a short pulse that shorts the first ring stage through a transmission gate, and a sampler clocked just ahead of that pulse reads the crossing of stage 1 that precedes it, which gives the sign of the ring's detuning, which a bang-bang integrator keeps at zero. The logic calibrates the sampler's timing itself at start-up.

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

After reset the mode register reads 3 (sequence), and the sequencer takes the IP to a locked clock with no register write: BIAS, RING, SEARCH, ACQUIRE, INJECT, CAL, TRACK and LOCKED, where out_en rises. Write the ratio within the BIAS time, or later to restart the search. `doc/sequence.md` describes each state, the lock rule, loss of lock and FAIL. Modes 0 to 2 are for bring-up and benches: mode 0 (manual) holds the written codes, trim and enables, and modes 1 and 2 run the acquisition or the tracking loop alone from the manual codes.

## Performance

The table gives each row of the specification at the three sign-off corners: tt (27 °C, 1.8 V), slow (ss, 125 °C, 1.71 V, high resistors and capacitors) and fast (ff, -40 °C, 1.89 V, low). Where a row holds at N = 12 and 16, both are given as N = 12 / N = 16. The loop and injection figures come from the CI run of 22e2e48 and every other figure from the CI run of 9d2324c, both runs of `signoff run signoff/ilcm.toml` on a fresh clone recorded in the README, unless the row says otherwise. Rows that miss their limit are marked, and stand in `signoff/pending`.

| Figure | Limit | tt | slow | fast | Source, bench |
| --- | --- | --- | --- | --- | --- |
| f(0,0) | at most 600 MHz | 504.8 MHz | 539.6 MHz | 435.8 MHz | schematic, tuning |
| f(63,127) | at least 800 MHz | 1113.7 MHz | 1072.9 MHz | 1153.5 MHz | schematic, tuning |
| f(32,64) | none | 845.9 MHz | 845.8 MHz | 838.1 MHz | schematic, tuning |
| smallest band overlap | at least 0.25 | 0.4766 | 0.4665 | 0.4765 | schematic, tuning |
| largest fine step | at most 0.06% | 0.0348% | 0.0296% | 0.0465% | schematic, tuning |
| TDC DNL, injection on | at most 0.3 LSB | 0.097 LSB | 0.168 LSB | 0.073 LSB | schematic, dnl |
| TDC DNL, worst of 10 mismatch samples | at most 0.3 LSB | 0.172 LSB (sample 10) | | | schematic, dnl |
| last ten cycles locked, N = 12 / 16 | 10 | 10 / 10 | 10 / 10 | 10 / 10 | schematic, loop |
| edge deviation, N = 12 / 16 | at most 20 ps | 15.46 / 12.91 ps | 6.19 / 8.76 ps | 30.18 (missed) / 14.03 ps | schematic, loop |
| reference spur, N = 12 / 16 | at most -35 dBc | -42.32 / -43.09 dBc | -56.79 / -43.37 dBc | -45.24 / -40.66 dBc | schematic, loop |
| supply power at 800 MHz | at most 7 mW | 3.32 mW | 3.22 mW | 3.45 mW | schematic, loop |
| model against transistors after a 100 ps step, N = 12 / 16 | within 20% | 3.5 / 6.9% | 6.5 / 4.2% | 14.4 / 6.4% | model and schematic, loop |
| lock time, reset release to LOCKED | at most 20 us | 14.46 us | 14.60 us | 13.66 us | model, model |
| random jitter, 10 kHz to 25 MHz, estimate | at most 10 ps rms | 7.18 ps | 5.44 ps | 9.61 ps | model, model |
| injection strength beta, N = 12 / 16 | at least 0.85 (project) | 0.945 / 0.948 | 0.950 / 0.965 | 1.065 / 1.250 | schematic, injection |
| sampler trim that nulls the offset, N = 12 / 16 | 8 to 55 (project) | 35 / 10 | 47 / 26 | no single flip (missed) / 10 | schematic, injection |
| zero-drift code, injection on against off, N = 12 / 16 | at most 1 code (project) | 0.070 / 0.005 | 0.090 / 0.036 | 0.090 / 0.499 | schematic, injection |
| CAL trim in the loop, N = 12 / 16 | none | 28 / 3 | 51 / 20 | 30 / 5 | schematic, loop |
| fine DAC DNL at the MSB, worst of 10 mismatch samples | at most 0.25 LSB (project) | 0.125 LSB | | | schematic, dac |
| sampler resolving 2 mV at the lowest vring | 2 ns (project) | | | 0.345 ns | schematic, sampler |
| logic bench failed cases | 0 | 0 of 28 | | | model and logic, logic |

The injection figures at tt and N = 16 come from `signoff sim signoff/ilcm.toml injection --corner tt --at ratio=16` on commit f390256, after the bench's line fit about the null was mended. The flow's slack and route rows are not built yet. At the fast corner the ring held by the pulse moves by up to 24 ps from one reference cycle to the next near zero drift, which sets the edge deviation at N = 12 and leaves the injection bench no single trim code there. The random jitter at fast holds with little margin (9.61 ps). Its beta comes from an injection curve that the same movement disturbs (0.887 at N = 12 in the run of 9d2324c, 0.845 in the run of 22e2e48 at another code of the search's tolerance, 1.309 in a model bench run of the same corner before the TDC's stage-1 flop was clocked late). CAL ends near the bottom of the trim range at N = 16 (trims 3 and 5 at tt and fast), and the sampler's offset moves by 8.6 to 12.2 ps between -40 and 125 °C at a fixed trim (`doc/crossings.md`). On the tt process at 125 °C and N = 16, CAL ran off the bottom of the trim in the loop bench's CAL deck, so the lock sequence there can end in FAIL. The whole sequence was not run at that temperature.

## Power by block

At tt and N = 16 the whole IP draws 3.32 mW from the supply in the loop bench. The tuning bench gives the parts that it can separate:

| Block | Power at tt | Source, bench |
| --- | --- | --- |
| DAC, with its steered-off current | 0.410 mW | schematic, tuning |
| regulator (replica, amplifier, bias of the amplifier) | 0.272 mW | schematic, tuning |
| bias | 0.144 mW | schematic, tuning |
| ring, phase buffers, refbuf, pulsegen, TDC, counter and output buffer | 2.49 mW | schematic, loop less the three rows above |
| logic | not given | the flow's power report is not built yet |

## Lock sequence and time

The model bench runs the whole sequence from reset at each corner, with the edge-by-edge model of the ring closed around the logic and every parameter measured at that corner (ring gain per code, the injection's phase-correction curve and beta, bias settling). The BIAS time is set to the measured settling of the DAC current within one fine step.

| Corner | Bias settling (DAC current within one fine step) | Lock time, worst of N = 12 to 16 | Source |
| --- | --- | --- | --- |
| tt | 5.11 us | 14.46 us | model, model bench |
| slow | 5.84 us | 14.60 us | model, model bench |
| fast | 4.42 us | 13.66 us | model, model bench |

The register bias_time (reset value 300 cycles, 6 us) covers the measured settling at every corner. `doc/sequence.md` gives the cycles that each state takes.

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, never a measured jitter: ngspice has no periodic noise analysis and its devices are silent in transient. The model bench takes the ring's impulse sensitivity from 24 small charge kicks in one transient and each device's noise from `.noise` at 32 bias points of the ring's cycle, adds the supply, reference and output paths, and applies the injection's high-pass with the measured beta. `doc/noise.md` gives the method.

![Phase noise by source at tt, estimate](img/phase_noise_tt.png)

## Layout

The ring cell is drawn by `layout/ring.py` (`make gds`) and checked by `signoff run signoff/ring.toml`: the kit's KLayout rules and Magic's full rules, LVS by Magic and netgen, and capacitance extraction. It measures 1733.8 µm² (signoff's lvs figure). The eight ring nodes carry 13.6 to 19.3 fF of wiring each, the most on p1 and n1, which also hold the injection switch, and the sampler inputs 6.3 and 6.4 fF (`build/extracted/ring.spice`, commit 0fa73c3). From a 1.36 V ring supply the drawn ring runs at 0.75 to 0.78 of its bare schematic.

![Ring cell layout](img/ring_layout.png)

## Plots

![Tuning curves at tt](img/tuning_tt.png)

![Lock transient at tt, N = 16](img/lock_tt_ratio16.png)

`doc/plots.py` makes the tuning and lock plots (`make plots`) from the run folders of the last tuning and loop benches, and `doc/phase_noise_plot.py` the phase-noise plot from the model bench's run folder.
