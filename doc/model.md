# Edge-by-edge model and logic bench

The model in model/ follows the ring from one reference edge to the next. It is closed around the real logic (rtl/, compiled by Icarus) through cocotb, so the same sequencer, band search, CAL and lock detector run as on the chip. A run from reset to lock, about 750 reference cycles, takes about a second, and `python3 -m benches.logic` runs its 33 cases in about 25 s on one core.

## One reference cycle

At each reference edge the model does the following, in order:

1. The TDC gives the ring phase at the edge in eighths of a ring cycle, as the 4-bit Johnson code of the register guide. The counter gives the whole ring cycles plus `count_offset`, modulo 32, and one count more when the ring phase at the edge lies within `retime_window` after `retime_phase`.
2. The tracking sampler reads bb high (ring slow) when the stage-1 crossing arrives later than the sampler instant. The sampler instant is `sampler_offset` after the null at mid trim (32 of 64), plus `sampler_temperature_coefficient` for each kelvin above `temperature_nominal`, and each trim step moves it `trim_step` later. On the wrong crossing, half a ring cycle from the null, bb is inverted.
3. With injection on, the crossing is moved by the phase-correction curve, a table of (position after the null, correction) in seconds. The curve is interpolated and held at its end values. β is the negative slope of the table at the null.
4. The logic acts at the falling edge. Its codes, trim and enables take effect `code_latency` reference cycles later (half a cycle, so from the next reference edge), and out_en takes effect at the falling edge.
5. The ring advances at f(coarse, fine, T) until the next edge, and a seeded Gaussian phase step of `noise_rms` seconds rms is added (numpy's `default_rng(seed)`).

The frequency law is f = f_min (1 + g (u × coarse + fine))^α × (1 + k (T − T0)), with g set so that f(63, 127) equals f_max. When `bands` is given, each band's measured end frequencies replace the law and the power law runs within the band.

## Parameters

Every parameter is a field of `model.Parameters`. The tuning defaults come from an earlier run of the tuning bench at tt on the schematic, and the coarse unit from the DAC bench at tt, except where the table says otherwise. The logic bench takes the present tuning and DAC figures of tt and slow from `tests/cases/model_tt.json` and `tests/cases/model_slow.json`. `model.load(path)` reads a JSON object of these fields, with defaults for the fields it leaves out, and raises `ParameterError` for an unknown field, a wrong type, a bad value or a file that cannot be read.

| Field | Default | Meaning |
| --- | --- | --- |
| f_min_hz, f_max_hz | 516 MHz, 1109 MHz | f(0, 0) and f(63, 127) |
| alpha | 0.761 | ring gain d ln f / d ln I |
| coarse_unit | 66.2 | coarse step of the DAC in fine steps (the DAC bench's coarse_unit_lsb, 66.20 at tt). The logic's band step is 66 |
| bands | none | measured (f at fine 0, f at fine 127) of each band, lowest first |
| temperature_coefficient | −600 ppm/K | estimate from the design review (4 to 9% over 100 K), not a run |
| temperature_nominal | 27 °C | temperature of the tuning figures |
| correction | assumed curve, β = 0.88 | phase-correction curve. The model bench and the loop bench replace it with the curve that each measures at its own corner and ratio, and the logic bench's cases keep the default |
| null_phase | 1/16 cycle | ring phase at the reference edge at which the crossing sits at the null (slot 0) |
| sampler_offset | 0 s | sampler instant after the null at mid trim |
| trim_step | 2.5 ps | sampler instant moved by one trim step |
| sampler_temperature_coefficient | 0 s/K | sampler instant moved later per kelvin, which moves the null against the trim |
| count_offset, retime_phase, retime_window | 3, 0.5, 0.05 | counter capture (the late-capture window is assumed) |
| code_latency | 0.5 cycle | from the falling edge to the codes taking effect |
| reference_hz | 50 MHz | reference frequency |
| noise_rms, seed | 0 s, 1 | phase noise added each reference cycle |

With these defaults the law gives a fine step of 0.031% at the bottom of the range.

## Running the loop

`model.cosim.run(parameters, cycles, start, events, folder)` compiles rtl/ with Icarus, runs the loop in a cocotb test and returns one row a reference cycle. From inside a cocotb test, `await model.cosim.close_loop(dut, parameters, cycles, start, events)` does the same on the test's own DUT.

`Start()` releases reset and lets the sequencer run. `Start(writes=[(address, value), ...], deposits={signal: value}, phase_error=seconds)` writes registers one falling edge at a time with the ring held, waits one more cycle for the enables to follow, deposits internal logic state, and then starts the ring `phase_error` ahead of the null. For example, a tracking state at codes 28 and 83 is `writes=[(0x0, 0), (0x7, 28), (0x8, 83), (0x0, 0x3E)]` with `deposits={"skip": 0}`.

| Event | Form | Effect |
| --- | --- | --- |
| temperature | [(cycle, °C), ...] | linear between the points |
| reference_step | [(cycle, seconds)] | every reference edge after that cycle comes later by that time |
| frequency_step | [(cycle, relative change)] | every code's frequency changes from that cycle on |
| writes | [(cycle, address, value)] | register write taken at that cycle's falling edge |

Each row holds the fields below.

| Field | Meaning |
| --- | --- |
| cycle, time | reference cycle, and seconds from the release of reset to its falling edge |
| state, lock, range_error, calibration_error, crossing_moved | status register after the falling edge |
| coarse, fine, trim, bias_en, ring_en, inj_en, out_en | logic outputs after the falling edge |
| tdc, slot, count, bb | what the model gave the logic at the reference edge |
| crossing | 1 when the ring sits nearer the wrong crossing |
| phase_error | ring phase ahead of the null at the reference edge, before injection, in seconds |
| phase_error_after | the same after injection (equal to phase_error with no pulse) |
| null_trim | trim code, not rounded, at which the sampler instant sits on the null at that cycle's temperature |
| edges | rising output edges from this reference edge to the next, counted while out_en is in effect |
| temperature | model temperature in that cycle |

`model.cosim.lock_time(rows)` gives the time from the release of reset to the first falling edge in LOCKED with out_en. `model.cosim.edge_deviation(rows)` gives the peak-to-peak time error of the ring's edges against the ideal grid over the rows. Between two reference edges the error runs in a line from phase_error_after to the next phase_error, so the extremes lie among those two fields.

## Logic bench

Run `python3 -m benches.logic` (or `signoff sim signoff/ilcm.toml logic --corner tt`). It compiles rtl/ with Icarus, runs every case in benches/logic/cases.py as a cocotb test, prints each case with its figures, and ends with `failed_cases = N`. It exits non-zero only when it cannot run, for example when Icarus is missing, the build fails, the simulation stops early or a case is missing from the results. Add `--case NAME` to run the cases whose names contain NAME.

The cases take their model parameters from tests/cases/model_tt.json and model_slow.json, which hold the tuning figures and the DAC's coarse unit of those corners with a 0.5 ps rms noise stimulus. A locked case passes when the state stays LOCKED with out_en, every reference cycle has exactly N output edges, and the phase error spans at most 20 ps over the last 100 cycles.

| Case | Stimulus | Passes when |
| --- | --- | --- |
| reset_outputs_known | reset with every input driven, every address read for 8 cycles | no output bit is X or Z |
| lock_from_reset (N = 12 to 16) | ratio written in BIAS | locked at N, lock time printed |
| unreachable_ratio | every code at 0.7 of tt, N = 16 | range error, FAIL, injection and out_en off |
| search_ends_on_kept_band | 800 MHz at 0.3 of the way from band 28 to 29 | band 28 chosen, then locked |
| search_ends_on_rejected_band | the same at 0.7 | band 29 chosen, then locked |
| search_ends_on_band_0 | 600 MHz at 0.3 of the way from band 0 to 1 | seven trials, the last on band 0, band 0 chosen |
| search_ends_on_band_63 | 800 MHz 0.45% above band 63 at fine 64 | every trial kept, band 63 chosen |
| search_ends_on_band_63_near | the same 0.2% above, less than one count | every trial kept, band 63 chosen |
| end_band_low_inside, end_band_low_outside | 600 MHz 0.5% above and below f(0, 0) | locked, or range error and FAIL |
| end_band_high_inside, end_band_high_outside | 800 MHz 0.5% below and above f(63, 127) | locked, or range error and FAIL |
| top_band_slow_gain | slow corner, 800 MHz at 0.4 of the way from band 62 to 63 | band 62 chosen, then locked |
| top_band_late_capture_8_of_16, top_band_late_capture_11_of_16 | the same with a late-capture window of 0.1 cycle from 8/16 and 11/16 of a cycle, which makes a window end late | band 62 chosen, then locked |
| crossing_right | tt | locked on the right crossing |
| crossing_wrong | null half a ring cycle from the acquisition target | crossing_moved set, locked on the right crossing |
| calibration_from_early_sampler, calibration_from_late_sampler | sampler offset of −20 and +20 ps | one CAL, residual offset at most 1.5 trim steps, locked |
| calibration_null_outside_trim | sampler offset of +100 ps | calibration error, CAL twice with an acquisition between, FAIL |
| band_hops_over_temperature (N = 12 and 16) | locked at −40 °C, ramp to 125 °C in 6000 cycles, back in 6000, null fixed at trim 32 | LOCKED and N edges in every cycle, at least two band hops, trim within one code of the null, inj_en low at the falling edges 254 + 256k cycles after LOCKED is entered and at no other in LOCKED; the largest edge deviation over ten cycles in the 50 after each hop in LOCKED is the bench's hop_edge_dev_pp_ps, worst of both ratios |
| trim_follows_null_over_temperature | locked at −40 °C, ramp to 125 °C in 24000 cycles, null from trim 36 to 28 | LOCKED and N edges in every cycle, the same pulses left out, trim within 2 codes of the null at the end after moving at least 6 codes |
| trim_held_with_tracking_off | the same with trim_track cleared in BIAS | LOCKED and N edges in every cycle, no pulse left out in LOCKED, trim unchanged |
| loss_of_lock | ring frequency 2% up while locked | injection and out_en off within 40 cycles, search within ±2 bands, locked again |
| ratio_written_while_locked | ratio 14 written while locked at 16 | SEARCH within two cycles, injection and out_en off until locked at 14 |
| register_map | patterns 0xFFFF, 0x5555, 0xAAAA and 0 at every address | reset values, read-back of every writable field, read-only addresses unchanged |

The planted fault tests/faults/logic_search_choice.patch swaps the two bands of the search's final choice, so the search takes the farther band. With it applied, the bench reports six failed cases (search_ends_on_kept_band, search_ends_on_rejected_band, search_ends_on_band_0, top_band_slow_gain and both top_band_late_capture cases), against two without it (calibration_from_late_sampler and calibration_off_zero_drift, which stand in `signoff/pending`), so logic_bench fails either way and signoff counts no catch. The planted fault tests/faults/logic_band_step.patch leaves the band step at 80 fine codes. With it applied, hop_edge_dev_pp_ps reads 82.73 ps against 9.69 ps without it, and trim_follows_null_over_temperature slips a cycle after a hop (`python3 -m benches.logic` on a copy with each patch).
