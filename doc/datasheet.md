# polyphase-ilcm datasheet

polyphase-ilcm multiplies a 50 MHz reference by an integer ratio N of 12 to 16 and drives a 100 fF clock tree at 600 to 800 MHz. It runs from 1.8 V ±5% over -40 to 125 °C on SKY130. Every figure on this page comes from the schematic (transistor netlists with junction areas and estimated wire loads, in ngspice with the PDK's models) and names the bench that made it, in one CI run of `make check` on a fresh clone (`signoff run signoff/ilcm.toml`). Nothing is drawn yet, so no figure is extracted and no area is given. There is no model yet.

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 50 MHz CMOS reference |
| clk_out | output | 600 to 800 MHz into 100 fF, held low while out_en is low |
| clk_ctrl | output | buffered reference, the logic's clock |
| coarse[5:0], fine[6:0], trk_trim[3:0] | input | DAC codes and sampler trim, from the logic |
| bias_en, ring_en, inj_en, out_en | input | power-down, injection and output enables |
| tdc[3:0], count[4:0], bb | output | TDC state, captured count and detuning sign, stable from 5 ns after the reference edge to the next one |

The logic's registers are described in `doc/registers.md`.

## Performance

| Figure | tt | slow | fast | Bench |
| --- | --- | --- | --- | --- |
| f(0,0) | 516.3 MHz | 521.6 MHz | 540.9 MHz | tuning |
| f(32,64) | 842.4 MHz | 826.0 MHz | 899.8 MHz | tuning |
| f(63,127) | 1108.6 MHz | 1063.3 MHz | 1193.3 MHz | tuning |
| ring gain d ln f / d ln I near 800 MHz | 0.761 | 0.715 | 0.794 | tuning |
| largest fine step | 0.0276% | 0.0260% | 0.0287% | tuning |
| smallest band overlap | 0.386 | 0.390 | 0.381 | tuning |
| DAC power, steered-off current included | 2.11 mW | 2.06 mW | 2.24 mW | tuning |
| bias power | 0.144 mW | 0.140 mW | 0.154 mW | tuning |
| fine DNL at the MSB, worst of 10 mismatch samples | 0.101 LSB | | | dac |
| sampler resolving 2 mV at 0.4 to 0.6 of the lowest vring | | | 0.354 ns | sampler |
| last ten cycles locked, N = 12 and 16 | 10, 10 | not finished | 10, 9 | loop |
| edge deviation, N = 12 and 16 | 53.8 ps, 133.8 ps | not finished | 67.0 ps, 65.4 ps | loop |
| reference spur, N = 12 and 16 | -41.6 dBc, -31.5 dBc | not finished | -26.5 dBc, -39.0 dBc | loop |
| supply power at 800 MHz | 3.47 mW | not finished | 3.76 mW | loop |

The slow-corner loop runs had not finished after the bench's 60-minute limit in the CI run. The loop starts in tracking from the free-running zero-detuning code plus eight, with the reference 100 ps late and the sampler trim at mid-code, and the figures are read over reference cycles 31 to 40. The edge deviation and the spur miss their limits. `doc/notes/edge-deviation-attempts.md` gives the causes that were found.

## Plots

![Tuning curves at tt](img/tuning_tt.png)

![Lock transient at tt, N = 16](img/lock_tt_ratio16.png)

`doc/plots.py` generates both plots (`make plots`) from the run folders of the last tuning and loop benches.
