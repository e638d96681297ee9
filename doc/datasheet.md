# polyphase-ilcm datasheet

polyphase-ilcm multiplies a 50 MHz reference by an integer ratio N of 12 to 16 and drives a 100 fF clock tree at 600 to 800 MHz, from 1.8 V ±5% over -40 to 125 °C on SKY130. A four-stage pseudo-differential ring runs from a regulated supply, vring, whose level the coarse and fine DACs set through a replica load. An all-digital PLL whose TDC is the ring's own eight phases acquires the frequency with injection off. Every reference edge then becomes a short pulse that shorts the first ring stage through a transmission gate, and a sampler clocked from that pulse gives the sign of the ring's detuning, which a bang-bang integrator keeps at zero. The logic calibrates the sampler's timing itself at start-up.

Every figure on this page names the bench that made it and whether it comes from the model or the schematic (transistor netlists with junction areas and estimated wire loads, in ngspice with the PDK's models). Nothing is drawn yet, so no figure is extracted and no area is given.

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

The table gives each row of the specification at the three sign-off corners: tt (27 °C, 1.8 V), slow (ss, 125 °C, 1.71 V, high resistors and capacitors) and fast (ff, -40 °C, 1.89 V, low). Where a row holds at N = 12 and 16, both are given as N = 12 / N = 16. All figures come from one run of `signoff run signoff/ilcm.toml` on a fresh clone (the CI run recorded in the README), unless the row says otherwise. Rows that miss their limit are marked, and stand in `signoff/pending`.

PERFORMANCE_TABLE

## Power by block

POWER_TABLE

## Lock sequence and time

The model bench runs the whole sequence from reset at each corner, with the edge-by-edge model of the ring closed around the logic and every parameter measured at that corner (ring gain per code, the injection's phase-correction curve and beta, bias settling). The BIAS time is set to the measured settling of the DAC current within one fine step.

LOCK_TABLE

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, never a measured jitter: ngspice has no periodic noise analysis and its devices are silent in transient. The model bench takes the ring's impulse sensitivity from 32 small charge kicks in one transient and each device's noise from `.noise` at 32 bias points of the ring's cycle, adds the supply, reference and output paths, and applies the injection's high-pass with the measured beta. `doc/noise.md` gives the method.

![Phase noise by source at tt, estimate](img/phase_noise_tt.png)

## Plots

![Tuning curves at tt](img/tuning_tt.png)

![Lock transient at tt, N = 16](img/lock_tt_ratio16.png)

`doc/plots.py` makes the tuning and lock plots (`make plots`) from the run folders of the last tuning and loop benches, and `doc/phase_noise_plot.py` the phase-noise plot from the model bench's run folder.
