# Sampler trim over temperature at N = 16

The loop bench was run at N = 16 on the tt process at -40 °C and 125 °C (corners tt_cold and tt_hot of `crossings/crossings.toml`), first with CAL and then with the trim found at the other temperature (`make -j2 trim-temperature`, commit 8a83aba, schematic). Three findings fail.

CAL at tt_hot read bb low in every cycle while the trim stepped from 32 to 0, sat at 0 for 8 cycles and failed at cycle 42, so the flip lies at or below code 0. At tt_cold CAL ended at code 7. Both CAL trims lie outside the middle three quarters of the trim range (codes 8 to 55) that the architecture asks of the untrimmed flip point. In the sequence, a first CAL failure moves the phase target and acquires again, and a second one sets the calibration error, so an IP that reads bb as the CAL deck does would end in FAIL at 125 °C and this ratio. The whole sequence was not run. The loop bench of that run took the first failure as the end of CAL (the logic leaves CAL for ACQUIRE with no calibration error yet), so it printed `calibration_error = 0` and ran the loop at trim 0. The bench now prints `cal_failed = 1` when the logic leaves CAL for any state but TRACK, and still runs the loop at the trim where CAL gave up. That loop settled 0.03 codes from zero detuning with 6.69 ps of edge deviation, so the flip on the whole deck lies near code 0 rather than below it. Why the CAL deck puts the flip below code 0 while the whole deck holds it near 0 was not looked into.

The change of the sampler offset between -40 °C and 125 °C at a fixed trim is at least 7 codes, or 8.6 ps at the measured 1.22 ps a step, against the 3 ps share of the edge-deviation budget. With the hot trim at tt_cold, the edge deviation was 20.27 ps against 20 ps and the spur -36.8 dBc. With the cold trim at tt_hot, the edge deviation was 9.15 ps.

The injection bench at both corners (`signoff sim crossings/crossings.toml injection --corner C --at ratio=16`) puts the flip at code 12 at -40 °C and at code 2 at 125 °C, 10 codes or 12.2 ps apart, and code 2 misses the project's injection_trim_code range of 8 to 55.

The pulse moves by more than trk_clk. From -40 °C to 125 °C the injection pulse narrows from 211 to 180 ps, its null moves from 184 to 140 ps after its start, and the null comes about 71 ps earlier after ref_in, while trk_clk at trim 0 comes 46 ps earlier (loop bench timing and curve decks, trim step decks). The sampler's own delay from trk_clk to its decision also depends on temperature, and its share was not separated.

Status: not fixed. The pulse width and the gap from trk_clk to the null would have to follow temperature within about 3 ps, or the logic would have to recalibrate the trim while locked. Neither has been tried.

## On the drawn ring (commit fba40d4)

The same runs on the extracted ring, with N = 12 added, are in doc/crossings.md. At N = 12 the injection bench's flip moves only from code 39 at -40 °C to 35 at 125 °C, about 4.9 ps. CAL moves much more. It ends at trim 32 at -40 °C and at 59 at 125 °C, so at 125 °C it stops 24 codes above the flip. With CAL's own trim the edge deviation misses the specification's 20 ps at both ends (25.45 and 32.53 ps). At 125 °C the trim from -40 °C, 3 codes from the flip, gives 6.69 ps.

Cause, as far as these four runs and the two injection runs show: at N = 12 on the drawn ring most of the error over temperature comes from where CAL ends, off the injection null, and less from the sampler's flip itself.

Status: not fixed. CAL on the injection null is the first part of the issue on the injection timing (review_cal_on_null). At N = 16 the ring does not reach 800 MHz at -40 °C, so that half of the check waits for the tuning range over temperature (crossing_tuning_range).
