# Edge deviation at tt set by a transient after each injection

After CAL on the 6-bit trim, the loop at tt and N = 16 locks and tracks with the fine code dithering between 69 and 70, but its output edges deviate 22.3 ps peak to peak over cycles 31 to 40 against the specification's 20 ps, and the reference spur is -33.3 dBc against -35 dBc (`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16`, schematic). The same run at the slow corner meets both rows with 13.2 ps and -36.9 dBc.

The per-cycle trace and the output edges show the shape. Within every reference cycle of the window, the output edge just before the reference edge sits about 10 ps early against the mean grid. The first edge after the injection pulse sits 8 to 11 ps late, and the next ten edges come earlier again, by about 18 ps in all, before the last four edges of the cycle run flat. The pattern repeats in every cycle, and the fine code's dither of one code changes it by only 2 to 3 ps. So the deviation is not the bang-bang dither or a constant detuning (which would give a straight sawtooth). The ring runs fast for about 12 ns after each pulse and then returns to its steady frequency. At the slow corner the shape is the same with about 11 ps.

Cause: not isolated. The run saved no ring supply or stage waveforms. A recovery of about 12 ns matches the regulator's settling of a fine step (9 to 14 ns), so a disturbance of vring by the injection pulse is the first candidate, and the ring's own amplitude recovery after the short is the second. A bounded copy of the deck that saves vring and the stage-1 nodes through a few cycles would separate them.

The loop settles about two codes below the free-running zero-detuning code at both corners (settled_offset_codes of -1.97 at tt and -2.03 at slow), which fits a ring that runs fast for part of each cycle.

Cause, found later at tt and N = 12 on study decks with vring and the branch currents recorded (see the note on edge deviation at N = 12): the pulsegen's vring-supplied delay copies draw about 0.33 pC from vring in every reference cycle, most of it while the reset PMOS recharges rd1 and its trim capacitors after the reference's falling edge. vring moves by ±0.4 mV over the cycle whether injection is on or off, and that bends the edge pattern by 3 to 4 ps beyond a straight ramp. At N = 12 the rest of such a pattern is a straight ramp, a constant detuning of the code at which the loop sits, and N = 16 was not rerun. Neither the injection short nor the ring's amplitude after it is a measurable part.

Status: not fixed. The circuits are unchanged.
