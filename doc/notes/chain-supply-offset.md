# Chain supply offset from vring

This change is not in the product. Merged with the pseudo-differential chain of the note "Pulse generator over temperature", two of the ten mismatch samples of the dnl bench at tt stopped in their first free run (code 41, 64), one on a singular matrix at this loop's zero node (xvreg.czero) and one on a value out of range, and the flip over temperature, balanced against the old offset, moved again. Commit 61b496a puts back the regulator of commit 1db3e1b. The figures below are from the change alone. The same stop later met two other samples with the gate line filter of the bias (doc/notes/dnl-first-run-operating-point.md): it comes from the first free run's operating point under some mismatch draws, not from this loop.

The regulator's second loop now copies vring to vchain, where it used to copy vctl. Its PMOS mirror (MC3, MC4) and its pass device (MCP) are the same low-threshold device, 1 µm by 0.5 µm a unit, at the same current: 2 µA a unit in the mirror (three units a side at 6 µA) and about 2 µA a unit in the pass device (21 units for the 24 µA bleed and the chain's mean current of 14 to 17 µA). The amplifier's output then rests at its diode's voltage at every corner and temperature, so the loop has no systematic offset. The main loop's own offset (vring - vctl) no longer reaches vchain. Tail, input pair, zero, bleed and decoupling are unchanged, and so is the quiescent current. The reason for each size is beside the device in circuits/vreg.sp.

The main loop was not changed. Its offset is +4.7 to +7.3 mV at tt and fast, +8.5 to +16.9 mV at slow and +32.7 mV at tt_hot's 600 MHz code (table below), most likely because at the low codes the DAC's dumped current feeds vring and lowers the pass device's current and the loop's gain (see the note on the regulator's loop gain). With the chain copying vctl that offset, less the chain loop's own -4 to -5 mV, was what the chain saw against the ring.

## Cause of the old offset

Before this change the chain's amplifier drove a regular 6 µm by 0.15 µm pass device directly, whose gate sat about 0.2 V below the diode of the amplifier's mirror (0.89 V against 1.12 V at tt), so the chain loop sat 4 to 5 mV below vctl. The main loop sat 3 to 35 mV above vctl. The two add, so vchain lay 8 to 40 mV below vring, most of it the main loop's offset at 125 °C.

## Offset on the ring

Study decks built from the injection bench's free-running deck (extracted ring of the worktree's `make gds`, schematic regulator, DAC, bias, refbuf and pulse generator, injection on, the chain switching at each reference edge), run for 280 ns at a fixed code. vchain - vring is the mean over the last three reference cycles, with the mean of the three before it in parentheses where it still moved. Headers for slow, fast, tt_cold and tt_hot were made from the tt header with the kit's corner files. The decks are not kept in the repository. These decks are diagnostic and outside signoff. Before is commit 1db3e1b, after is e662c1d.

| Corner | Code | Ring | vchain - vring before | vchain - vring after | vring - vctl |
| --- | --- | --- | --- | --- | --- |
| tt | 17, 44 | 600.1 MHz | -11.30 mV | +0.06 mV | +7.34 mV |
| tt | 41, 64 | 791.0 MHz | not run | -0.40 mV | +4.99 mV |
| fast | 17, 64 | 597.0 MHz | not run | +0.63 mV | +6.73 mV |
| fast | 41, 64 | 774.9 MHz | not run | +0.30 mV | +4.68 mV |
| slow | 4, 64 | 509.0 MHz | not run | -2.31 mV (-5.10) | +16.91 mV |
| slow | 30, 64 | 711.5 MHz | not run | -0.48 mV (+1.43) | +8.46 mV |
| tt_cold | 40, 64 | 600.0 MHz | not run | -0.48 mV | +4.99 mV |
| tt_hot | 1, 97 | 600.2 MHz | -40.09 mV (-55.08) | -0.69 mV (-3.07) | +32.67 mV |
| tt_hot | 22, 64 | 774.8 MHz | not run | +0.91 mV (+2.18) | +13.46 mV |

The slow codes were guessed and gave 509 and 711 MHz, not 600 and 800. The 800 MHz code at tt_cold was not run, because the ring does not reach 800 MHz there. Where the figure still moved, vchain had started 50 mV from its final value and the chain loop had not finished settling.

The injection bench's own probe run (injection on, the ring held at zero drift, 215 ns) gives a cleaner figure. Mean over each of the last eight reference cycles:

| Run | vchain - vring | vchain peak to peak, last three cycles |
| --- | --- | --- |
| tt, N = 12, before (1db3e1b) | -11.89 to -11.17 mV | 3.54 mV |
| tt, N = 12, after (e662c1d) | -0.60 to +0.37 mV | 3.59 mV |
| tt_hot, N = 12, after (e662c1d) | +1.71 to +2.32 mV | 3.75 mV |

The flip note gives 32.2 mV below vring at tt_hot and N = 12 before this change.

## Regulator alone

The regulator with the bias and DAC at a code, vring loaded by 1150 ohm in place of the ring and vchain by 0.2 pC every 10 ns (1 ns pulses of 200 µA), gives the chain loop's offset without the ring's settling. Schematic, diagnostic decks outside signoff, 400 ns, mean over the last 50 ns.

| Corner | Code | vring | Before | After | Ripple before / after |
| --- | --- | --- | --- | --- | --- |
| tt | 17, 39 | 1.146 V | -9.16 mV | -0.23 mV | 3.90 / 3.86 mV |
| tt | 41, 64 | 1.253 V | -8.71 mV | -0.40 mV | 3.88 / 3.84 mV |
| tt | 63, 127 | 1.342 V | -9.03 mV | -0.58 mV | 3.85 / 3.82 mV |
| slow | 17, 39 | 1.172 V | -10.71 mV | -0.42 mV | 3.93 / 3.89 mV |
| slow | 41, 64 | 1.303 V | -10.52 mV | -0.82 mV | 3.89 / 3.86 mV |
| slow | 63, 127 | 1.403 V | -16.47 mV | -1.43 mV | 3.89 / 3.84 mV |
| fast | 17, 39 | 1.119 V | -8.79 mV | +0.01 mV | 3.89 / 3.84 mV |
| fast | 41, 64 | 1.211 V | -8.29 mV | -0.11 mV | 3.88 / 3.82 mV |
| fast | 63, 127 | 1.288 V | -7.98 mV | -0.22 mV | 3.86 / 3.81 mV |
| tt_cold | 17, 39 | 1.123 V | -8.74 mV | -0.63 mV | 3.89 / 3.84 mV |
| tt_cold | 41, 64 | 1.205 V | -8.58 mV | -0.73 mV | 3.87 / 3.82 mV |
| tt_cold | 63, 127 | 1.273 V | -8.85 mV | -0.83 mV | 3.85 / 3.81 mV |
| tt_hot | 17, 39 | 1.175 V | -15.01 mV | +1.00 mV | 3.93 / 3.90 mV |
| tt_hot | 41, 64 | 1.316 V | -11.73 mV | +0.50 mV | 3.89 / 3.87 mV |
| tt_hot | 63, 127 | 1.430 V | -10.75 mV | -0.23 mV | 3.86 / 3.85 mV |

At the slow corner's top code the pass device has 0.31 V across it and needs a little more gate drive than the mirror's diode gives, which leaves -1.43 mV.

A step of fine6 (64 LSB, 4.63 mV on vring) at tt, code 17, 39, in the same deck: vchain first reaches 90% of the step, as a 10 ns running mean, 42 ns after the code step going up and 46 ns going down (34 and 36 ns before), and overshoots by 17 to 18% (13 to 15% before). vring reaches 90% in 14 to 16 ns. The chain now follows vring, so vring's own response adds to vchain's.

## Injection bench

`signoff sim signoff/ilcm.toml injection --corner tt --at ratio=12` and `signoff sim crossings/crossings.toml injection --corner tt_hot --at ratio=12`, extracted ring, schematic pulse generator (the present one) and regulator.

| Run | beta | trim_code | zero_shift_codes | spread_ps | curve_step_ps | null_ps | pulse_ps | cpu_minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 12, before (1db3e1b) | 0.886 | 46 | 0.001 | 0.1 | 20.59 | 246.19 | 277.91 | 9.23 |
| tt, 12, after (e662c1d) | 0.9272 | 31 | 0.017 | 0.48 | 15.8 | 236.32 | 265.29 | 8.67 |
| tt_hot, 12, before (2ef0fb4, doc/crossings.md) | 1.096 | none, bb high at every code | 0.182 | 0.85 | 20.81 | 269.0 | 297.5 | |
| tt_hot, 12, after (e662c1d) | 1.0019 | 54 | 0.74 | 0.97 | 19.04 | 245.47 | 268.63 | 10.39 |

With vchain about 11 mV higher at tt, the chain runs faster and the flip moves from 46 to 31. At tt_hot it comes back inside the trim at 54, one code inside the range of 8 to 55. Between 27 and 125 °C the flip still moves by 23 codes, most of it the chain's own temperature dependence (the note on the sampler flip over temperature) and not its supply. The zero shift at tt_hot rose from 0.182 to 0.74 codes, inside the limit of 1.

## Regulator bench

`signoff sim signoff/ilcm.toml vreg --corner C`, extracted ring, schematic regulator. No sign-off row reads this bench, and the plan's budgets are in the table's last column.

| Figure | tt before (1db3e1b) | tt after (e662c1d) | slow before | slow after | fast after | Budget |
| --- | --- | --- | --- | --- | --- | --- |
| offset_mid_mv | 5.682 | 5.682 | 7.858 | 7.858 | 5.319 | |
| z_vring_low_ohm | 6.079 | 6.079 | 11.722 | 11.722 | 4.543 | a few ohms |
| z_vring_peak_ohm | 19.68 | 19.69 | 25.859 | 25.865 | 16.661 | 30 to 45 ohm |
| settle_ns | 9.417 | 9.417 | 15.181 | 13.813 | 8.563 | 10 ns |
| overshoot_pct | 2.58 | 2.68 | 0.11 | 0.12 | 3.41 | |
| headroom_v | 0.4587 | 0.4587 | 0.3069 | 0.3069 | 0.6021 | 0.35 V |
| regulator_power_mw | 0.3382 | 0.3389 | 0.3358 | 0.3359 | 0.3558 | about 0.3 mW |
| cpu_minutes | 9.46 | 11.29 | 6.45 | 6.81 | 7.99 | |

vring's figures do not move, apart from the slow corner's settling, because the chain loop only adds the gate of MC2 to vring. The regulator's power rises by 0.1 to 0.7 µW. At the slow corner the step creeps to its final value with no overshoot, so the time it last leaves the 10% band moves with small changes, here from 15.2 to 13.8 ns. Settling and headroom (0.307 V) at the slow corner miss the plan's budgets before and after this change, as the open items record.

## Attempts

1. As above with a 7 µm pass device (seven units at 6 µA a unit, mirror one unit a side). The regulator-alone decks gave -0.3 to -1.9 mV, but -4.94 mV at the slow corner's top code, where the pass device ran near triode. The narrower pass device has less transconductance than the old one, and a step of vchain overshot by 21 to 27% with a slow tail. Not kept.
2. The design above (commit e662c1d): the mirror at three units a side and the pass device at 21, so that the pass device's width over length (42) is about the old one's (40) at the same density as the mirror.

## Not checked

- Start-up and a large code step (48, 64 to 17, 39 and back) were run in a regulator-alone deck started with all nodes at zero, but the bias core did not start until 450 ns in that deck and vchain rose to VDD with no tail current in either design, so the deck shows nothing about start-up. After the step back up both designs came within 1 mV of their settled offsets within 450 ns. After large code steps in the injection bench's free runs vchain still moves by tens of millivolts for 100 to 200 ns in both designs, because only the 24 µA bleed and the chain discharge 50 pF after a step down.
- The four crossings were not run.
- The main loop's offset of +32.7 mV at tt_hot and the lowest codes is unchanged. It now moves vring and vchain together against vctl, and the loop's code takes it up.
