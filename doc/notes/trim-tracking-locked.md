# Trim tracking while locked

CAL puts the tracking sampler's flip on the injection null once, at the temperature of the lock. On the drawn ring at N = 12 the injection bench moves the flip from trim 39 at -40 °C to 35 at 125 °C (tt_cold and tt_hot, commit 2f4eacf, extracted), about 4.9 ps at the trim step deck's 1.224 ps a code (tt_cold, commit 8a83aba, schematic). That is more than the specification's 3 ps at a fixed trim, so the logic now keeps the trim on the null in LOCKED.

## Design

The logic reuses the measurement of CAL's null search (the lock sequence document, CAL and Trim tracking):

| Item | Value |
| --- | --- |
| Pulse left out | one reference edge in 256, the first 255 cycles after LOCKED is entered |
| Sample used | the next edge's bb, which the bang-bang integrator and the lock detector ignore |
| Direction | toward a lower trim when that sample reads slow, toward a higher one when it reads fast (the reverse with trim_invert) |
| Trim step | one code when the signed count of votes reaches 8 either way, then the count is cleared; saturates at 0 and 63 |
| Register | trim_track, bit 8 of the control register, reset value 1 |
| Added state | the 4-bit vote count and the register bit; the skips are paced by the low byte of the state timer, which runs free in LOCKED |

The direction follows from CAL. With the trim off the null by t, the loop holds the ring where the pulses take back a drift of about βt each cycle. The sample after a left-out pulse carries that drift once more, so it lies beyond the trim on the side to which CAL's first step would move the trim, and CAL's end rule (twice the first trim less the second) puts the null on the other side.

## Model run over a temperature ramp

You run it with

```
make trim-track
```

which runs benches/trim_track.py. It closes the model around the logic in Icarus twice, with trim_track on and with it cleared, at N = 12 with the tt model of the logic bench (its 0.5 ps rms noise stimulus included) and a trim step of 1.224 ps. The model's null moves linearly from trim 39 at -40 °C to 35 at 125 °C, as measured above. The ring locks at -40 °C, the temperature ramps to 125 °C over 50000 cycles (1 ms) from cycle 1500 and then holds for 2500 cycles. The bench prints, for each window of 2500 cycles, the trim at its end, the mean drift of the edges from one reference edge to the next, the mean edge deviation over ten cycles (the span that the loop bench judges) and the edge deviation over the whole window. Both runs kept LOCKED, out_en and 12 output edges in every cycle from cycle 666 on. The figures below come from the model and the logic, run on the tree that added the tracking, and from no circuit.

| Cycle | Temperature | Null | Trim on / off | Drift on / off (ps a cycle) | Edge deviation, 10 cycles, on / off (ps) | Edge deviation, 2500 cycles, on / off (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| 3165 | -34.5 °C | 38.9 | 39 / 39 | -0.43 / -0.45 | 6.19 / 6.16 | 15.73 / 11.86 |
| 13165 | -1.5 °C | 38.1 | 39 / 39 | -0.98 / -1.03 | 6.04 / 6.07 | 12.04 / 12.29 |
| 23165 | 31.5 °C | 37.3 | 38 / 39 | -0.77 / -1.84 | 5.72 / 6.01 | 11.86 / 11.52 |
| 33165 | 64.5 °C | 36.5 | 37 / 39 | -0.58 / -2.75 | 5.71 / 6.32 | 12.48 / 11.89 |
| 43165 | 97.5 °C | 35.7 | 36 / 39 | -0.35 / -3.59 | 5.54 / 6.74 | 10.81 / 10.69 |
| 53165 | 125.0 °C | 35.0 | 35 / 39 | 0.16 / -3.94 | 5.43 / 6.94 | 13.37 / 10.90 |

Over the whole run after the lock:

| Figure | Tracking on | Tracking off |
| --- | --- | --- |
| Largest distance of the trim from the null | 1.53 codes | 4.00 codes |
| Drift at 125 °C | +0.16 ps a cycle | -3.94 ps a cycle |
| Mean edge deviation over 10 cycles, largest window | 6.19 ps | 7.34 ps |
| Edge deviation over 2500 cycles, largest window | 18.17 ps | 12.90 ps |

- **The trim follows the null.** It lags by up to about a code and a half, because a trim error of one code moves the sample after a left-out pulse by less than the dither does, so the votes only lean the right way.
- **The held trim drifts the ring.** With tracking off the drift grows to about β times the 4.9 ps move, and the mean edge deviation over ten cycles grows from 6.2 to 7.3 ps.
- **The left-out pulse costs edge deviation.** Over a long window the largest excursion is set by a left-out pulse. The ring runs one cycle uncorrected, so that edge lies off by β times the ring's distance from the null at that moment. In the model the bang-bang loop's whole fine codes make that distance up to about 5 ps even with the trim on the null (a code is about 5 ps of drift a reference cycle at N = 12), and the largest excursion over 2500 cycles rises from 12.9 to 18.2 ps. With the move measured at N = 12 this cost outweighs the gain in the largest excursion over a long window, while the mean over ten cycles is lower with tracking. Over a larger move the gain dominates: in the logic bench's case, with the null moving by 8 codes of 2.5 ps, the edge deviation over the last 1000 cycles is 7.9 ps with tracking and 23.8 ps without.

The reference spur of one left-out pulse in 256 was not measured, and no loop run on transistors was made with the tracking on. The loop bench runs CAL and then 40 cycles in track mode, so no pulse is left out in its runs.

## Choices tried

Each was run with the same bench and ramp, with the tracking on.

| Variant | Largest distance from the null | Edge deviation over 2500 cycles, largest window |
| --- | --- | --- |
| 4 votes a step | 2.28 codes | 17.35 ps |
| 8 votes a step (kept) | 1.53 codes | 18.17 ps |
| 8 votes, the pulse left out at the first bb sign change after cycle 255 | 1.82 codes | 18.14 ps |
| 8 votes, the pulse left out only where neither bang-bang step moves the fine code and it did not move in the cycle before | 0.98 codes | 18.14 ps |

Neither way of timing the left-out pulse lowered the largest excursion, so the fixed spacing was kept, with the least logic. The last variant brings the trim nearer the null, but it needs the fine code of both bang-bang steps compared every cycle.

## Logic bench

`python3 -m benches.logic` runs three cases over temperature (model and logic):
- band_hops_over_temperature, with the null fixed at trim 32: LOCKED and 16 edges in every cycle over 18 band hops, the trim at 31 to 33, and one pulse left out every 256 cycles from the 255th.
- trim_follows_null_over_temperature, with the null from trim 36 at -40 °C to 28 at 125 °C over 24000 cycles: the trim goes from 37 (CAL) to 28, at most 1.9 codes from the null.
- trim_held_with_tracking_off, the same ramp with trim_track cleared in BIAS: no pulse left out in LOCKED, and the trim stays at 37.

The other cases pass as before, with the same lock times. Where a case runs 255 cycles or more in LOCKED, a left-out pulse falls in the last 100 cycles that check_locked judges, and their phase error spreads more. In lock_from_reset at N = 12 it rose from 7.0 to 10.7 ps, against the 20 ps that the case allows.

## Size and timing

The flow bench on the same tree (`python3 -m benches.flow`, routed logic) met every check. The worst setup path is still the one from bb to trk_trim through CAL's null search, which the tracking's trim step now joins.

| Figure | This tree | CI run of 0e05a11 |
| --- | --- | --- |
| Setup slack at slow | 0.362 ns | 0.374 ns |
| Hold slack at slow | 0.755 ns | 0.752 ns |
| Setup slack at fast | 3.472 ns | 3.572 ns |
| Hold slack at fast | 0.197 ns | 0.201 ns |
| Route violations, LVS | 0, match | 0, match |
| Power at tt, OpenSTA's default activity | 13.30 mW | 14.34 mW |

The tracking adds five flip-flops (the vote count and the register bit), and the routed netlist holds 577. At the 1.85 mW that 562 flip-flops took in the run of aa0504d, five add about 0.02 mW, less than the estimate moves from one flow run to another.
