"""Logic cases around the edge-by-edge model"""

import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from model import Ring, from_dict
from model.cosim import Events, LoopError, Start, close_loop, edge_deviation, edge_deviation_after_hops

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIGURES = "ILCM_LOGIC_FIGURES"

REFERENCE = 50e6

# register addresses
CONTROL, RATIO, TRIM, STATUS = 0x0, 0x1, 0x9, 0xC

# state codes
BIAS, RING, SEARCH, ACQUIRE, INJECT, CAL, TRACK, LOCKED, FAIL = range(1, 10)

# mode 3 with the trim tracking bit clear
SEQUENCE_HELD_TRIM = 0x0003

# trim tracking in LOCKED: cycles from the lock to the first falling edge that
# leaves out the next pulse, and their spacing
TRACK_FIRST_SKIP = 254
TRACK_PERIOD = 256

# edge deviation after a band hop: windows of ten cycles in the 50 after it
HOP_SPAN = 50
HOP_WINDOW = 10


# case parameters

def corner(name, **changes):
    data = json.loads((CASES / f"model_{name}.json").read_text())
    return from_dict({**data["parameters"], **changes})


def scaled(parameters, factor):
    return dataclasses.replace(parameters, f_min_hz=parameters.f_min_hz * factor,
                               f_max_hz=parameters.f_max_hz * factor)


def placed(parameters, target, frequency):
    """Scale every code's frequency so that frequency(parameters) lands on target."""
    return scaled(parameters, target / frequency(Ring(parameters)))


def null_over_temperature(parameters, cold_null, hot_null, cold=-40.0, hot=125.0):
    """Move the model's null from trim cold_null at cold to hot_null at hot, linear between."""
    step = parameters.trim_step
    coefficient = (cold_null - hot_null) * step / (hot - cold)
    offset = (32 - cold_null) * step - coefficient * (cold - parameters.temperature_nominal)
    return dataclasses.replace(parameters, sampler_offset=offset,
                               sampler_temperature_coefficient=coefficient)


def between_bands(parameters, target, band, fraction):
    """Put target at fraction of the way from band to band + 1, both at fine 64."""
    def frequency(ring):
        low = math.log(ring.frequency(band, 64))
        high = math.log(ring.frequency(band + 1, 64))
        return math.exp(low + fraction * (high - low))
    return placed(parameters, target, frequency)


# running and judging

class Checks:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.misses = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error("miss: %s", message)
        return condition

    def figure(self, text):
        self.dut._log.info("%s: %s", self.name, text)
        path = os.environ.get(FIGURES)
        if path:
            with open(path, "a") as file:
                file.write(json.dumps({"case": self.name, "text": text}) + "\n")

    def value(self, name, number):
        """A figure that the bench prints for a row, worst over the cases."""
        path = os.environ.get(FIGURES)
        if path:
            with open(path, "a") as file:
                file.write(json.dumps({"case": self.name, "figure": name, "value": number}) + "\n")

    def done(self):
        if self.misses:
            shown = self.misses[:4]
            if len(self.misses) > len(shown):
                shown.append(f"{len(self.misses) - len(shown)} more")
            raise AssertionError("; ".join(shown))


def stop_after_locked(cycles):
    seen = {"count": 0}

    def stop(row):
        seen["count"] = seen["count"] + 1 if row["state"] == LOCKED else 0
        return seen["count"] >= cycles
    return stop


def stop_after_state(state, cycles):
    seen = {"count": 0}

    def stop(row):
        seen["count"] = seen["count"] + 1 if row["state"] == state else 0
        return seen["count"] >= cycles
    return stop


async def run(dut, parameters, cycles, ratio=16, events=None, start=None, stop=None):
    events = events or Events()
    if ratio != 16:
        events.writes = [(2, RATIO, ratio)] + list(events.writes)
    return await close_loop(dut, parameters, cycles, start, events, log=dut._log.info, stop=stop)


def first(rows, test, begin=0):
    for index in range(begin, len(rows)):
        if test(rows[index]):
            return index
    return None


def locked_at(rows, begin=0):
    return first(rows, lambda row: row["state"] == LOCKED and row["out_en"], begin)


def state_name(code):
    names = {0: "MANUAL", BIAS: "BIAS", RING: "RING", SEARCH: "SEARCH", ACQUIRE: "ACQUIRE",
             INJECT: "INJECT", CAL: "CAL", TRACK: "TRACK", LOCKED: "LOCKED", FAIL: "FAIL"}
    return names.get(code, str(code))


def entries(rows, state):
    return sum(1 for before, after in zip(rows, rows[1:])
               if after["state"] == state and before["state"] != state)


def check_locked(checks, rows, ratio, begin=0, least=150):
    """LOCKED with out_en from some cycle on, ratio edges every cycle after it."""
    index = locked_at(rows, begin)
    if not checks.expect(index is not None,
                         f"never LOCKED with out_en (ended in {state_name(rows[-1]['state'])})"):
        return None
    after = rows[index + 1:]
    checks.expect(len(after) >= least, f"LOCKED for only {len(after)} cycles")
    broken = [row["cycle"] for row in after if row["state"] != LOCKED or not row["out_en"]]
    checks.expect(not broken, f"left LOCKED at cycle {broken[0] if broken else 0}")
    wrong = [row for row in after if row["edges"] != ratio]
    checks.expect(not wrong, f"{len(wrong)} locked cycles without {ratio} output edges"
                  + (f", first at cycle {wrong[0]['cycle']} with {wrong[0]['edges']}" if wrong else ""))
    tail = [row["phase_error"] for row in after[-100:]]
    if tail:
        spread = (max(tail) - min(tail)) * 1e12
        checks.figure(f"phase error {spread:.1f} ps peak to peak over the last {len(tail)} cycles")
        checks.expect(spread <= 20, f"phase error {spread:.1f} ps peak to peak, over 20 ps")
    return index


def check_failed(checks, rows, flag):
    last = rows[-1]
    checks.expect(last["state"] == FAIL, f"ended in {state_name(last['state'])}, not FAIL")
    checks.expect(last[flag] == 1, f"{flag} not set")
    held = rows[-50:]
    checks.expect(all(not row["inj_en"] and not row["out_en"] for row in held),
                  "injection or out_en on in FAIL")
    checks.expect(all(row["edges"] == 0 for row in held), "output edges in FAIL")
    checks.expect(locked_at(rows) is None, "LOCKED on the way to FAIL")


def left_out(rows, begin=0):
    """Cycles from begin on in LOCKED whose next pulse is left out."""
    return [index for index in range(begin, len(rows))
            if rows[index]["state"] == LOCKED and not rows[index]["inj_en"]]


def check_skips(checks, rows, index):
    """One pulse left out every TRACK_PERIOD cycles of LOCKED, the first TRACK_FIRST_SKIP after it."""
    skips = left_out(rows, index)
    expected = list(range(index + TRACK_FIRST_SKIP, len(rows), TRACK_PERIOD))
    checks.expect(skips == expected,
                  f"{len(skips)} pulses left out in LOCKED at cycles {skips[:3]}...,"
                  f" expected {len(expected)} from {expected[:1]} every {TRACK_PERIOD}")
    return skips


def chosen_band(rows):
    index = first(rows, lambda row: row["state"] == ACQUIRE)
    return None if index is None else rows[index]["coarse"]


# reset

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 after reset, at every register address."""
    checks = Checks(dut, "reset_outputs_known")
    dut.clk_ctrl.value = 1
    dut.rst_n.value = 1
    dut.tdc.value = 0b0100
    dut.count.value = 0
    dut.bb.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 0
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    outputs = ["rdata", "coarse", "fine", "trk_trim", "bias_en", "ring_en", "inj_en", "out_en"]
    for cycle in range(8):
        for address in range(16):
            dut.addr.value = address
            await Timer(1, unit="ns")
            for name in outputs:
                value = getattr(dut, name).value
                checks.expect(value.is_resolvable,
                              f"{name} is {value} at address {address} in cycle {cycle}")
        dut.clk_ctrl.value = 0
        await Timer(2, unit="ns")
        dut.clk_ctrl.value = 1
        await Timer(2, unit="ns")
    checks.done()


# every ratio from reset

@cocotb.test()
@cocotb.parametrize(ratio=[12, 13, 14, 15, 16])
async def lock_from_reset(dut, ratio):
    """Reset to LOCKED with out_en, N output edges a reference cycle."""
    checks = Checks(dut, f"lock_from_reset_{ratio}")
    rows = await run(dut, corner("tt"), 4000, ratio, stop=stop_after_locked(300))
    index = check_locked(checks, rows, ratio)
    if index is not None:
        checks.figure(f"lock time {rows[index]['time'] * 1e6:.2f} us at ratio {ratio},"
                      f" codes {rows[index]['coarse']} {rows[index]['fine']},"
                      f" trim {rows[index]['trim']}")
    checks.done()


@cocotb.test()
async def unreachable_ratio(dut):
    """A ring that tops out below 800 MHz: range error, FAIL, injection and out_en off."""
    checks = Checks(dut, "unreachable_ratio")
    # every code at 0.7 of the schematic, as a drawn ring may run
    parameters = scaled(corner("tt"), 0.7)
    rows = await run(dut, parameters, 4000, 16, stop=stop_after_state(FAIL, 100))
    check_failed(checks, rows, "range_error")
    checks.figure(f"ended in {state_name(rows[-1]['state'])} at cycle {rows[-1]['cycle']},"
                  f" codes {rows[-1]['coarse']} {rows[-1]['fine']}")
    checks.done()


# band search endings

async def search_ending(dut, name, ratio, parameters, band, trials_expected=None):
    checks = Checks(dut, name)
    rows = await run(dut, parameters, 4000, ratio, stop=stop_after_locked(200))
    chosen = chosen_band(rows)
    checks.figure(f"search chose band {chosen}, expected {band}")
    checks.expect(chosen == band, f"search chose band {chosen}, not {band}")
    trials = [row["coarse"] for before, row in zip(rows, rows[1:])
              if row["state"] == SEARCH and (before["state"] != SEARCH
                                              or row["coarse"] != before["coarse"])]
    checks.figure(f"trial bands {trials}")
    if trials_expected is not None:
        checks.expect(trials == trials_expected, f"trial bands {trials}, not {trials_expected}")
    check_locked(checks, rows, ratio)
    checks.done()


@cocotb.test()
async def search_ends_on_kept_band(dut):
    """The last band kept is nearer the target than the last band rejected."""
    parameters = between_bands(corner("tt"), 800e6, 28, 0.3)
    await search_ending(dut, "search_ends_on_kept_band", 16, parameters, 28)


@cocotb.test()
async def search_ends_on_rejected_band(dut):
    """The last band rejected is nearer the target than the last band kept."""
    parameters = between_bands(corner("tt"), 800e6, 28, 0.7)
    await search_ending(dut, "search_ends_on_rejected_band", 16, parameters, 29)


@cocotb.test()
async def search_ends_on_band_0(dut):
    """Every trial too fast, so the seventh trial measures band 0."""
    parameters = between_bands(corner("tt"), 600e6, 0, 0.3)
    await search_ending(dut, "search_ends_on_band_0", 12, parameters, 0,
                        [32, 16, 8, 4, 2, 1, 0])


@cocotb.test()
async def search_ends_on_band_63(dut):
    """Every trial too slow, so the search ends on band 63."""
    # Place the target more than one count (0.39%) above band 63, so that a
    # late count capture at the end of its window still leaves it kept.
    parameters = placed(corner("tt"), 800e6 / 1.0045, lambda ring: ring.frequency(63, 64))
    await search_ending(dut, "search_ends_on_band_63", 16, parameters, 63,
                        [32, 48, 56, 60, 62, 63])


@cocotb.test()
async def search_ends_on_band_63_near(dut):
    """Every trial too slow with the target only 0.2% above band 63, less than one count."""
    # A late count capture at either end of the band 63 window must not turn
    # the last trial into a rejection.
    parameters = placed(corner("tt"), 800e6 / 1.002, lambda ring: ring.frequency(63, 64))
    await search_ending(dut, "search_ends_on_band_63_near", 16, parameters, 63,
                        [32, 48, 56, 60, 62, 63])


# targets 0.5% inside and outside each end band

async def end_band(dut, name, ratio, parameters, reachable):
    checks = Checks(dut, name)
    stop = stop_after_locked(200) if reachable else stop_after_state(FAIL, 100)
    rows = await run(dut, parameters, 5000, ratio, stop=stop)
    if reachable:
        check_locked(checks, rows, ratio)
        checks.expect(not rows[-1]["range_error"], "range error set")
    else:
        check_failed(checks, rows, "range_error")
    checks.figure(f"ended in {state_name(rows[-1]['state'])} at codes"
                  f" {rows[-1]['coarse']} {rows[-1]['fine']}, cycle {rows[-1]['cycle']}")
    checks.done()


@cocotb.test()
async def end_band_low_inside(dut):
    """600 MHz lies 0.5% above f(0, 0)."""
    parameters = placed(corner("tt"), 600e6 / 1.005, lambda ring: ring.frequency(0, 0))
    await end_band(dut, "end_band_low_inside", 12, parameters, True)


@cocotb.test()
async def end_band_low_outside(dut):
    """600 MHz lies 0.5% below f(0, 0)."""
    parameters = placed(corner("tt"), 600e6 * 1.005, lambda ring: ring.frequency(0, 0))
    await end_band(dut, "end_band_low_outside", 12, parameters, False)


@cocotb.test()
async def end_band_high_inside(dut):
    """800 MHz lies 0.5% below f(63, 127)."""
    parameters = placed(corner("tt"), 800e6 * 1.005, lambda ring: ring.frequency(63, 127))
    await end_band(dut, "end_band_high_inside", 16, parameters, True)


@cocotb.test()
async def end_band_high_outside(dut):
    """800 MHz lies 0.5% above f(63, 127)."""
    parameters = placed(corner("tt"), 800e6 / 1.005, lambda ring: ring.frequency(63, 127))
    await end_band(dut, "end_band_high_outside", 16, parameters, False)


@cocotb.test()
async def top_band_slow_gain(dut):
    """Slow-corner gain, 800 MHz between bands 62 and 63, where a band is 1.9 counts."""
    parameters = between_bands(corner("slow"), 800e6, 62, 0.4)
    await search_ending(dut, "top_band_slow_gain", 16, parameters, 62)


async def late_capture(dut, name, retime):
    # top_band_slow_gain with a late-capture window of 0.1 cycle, placed so
    # that a window end is captured late
    parameters = between_bands(corner("slow", retime_phase=retime, retime_window=0.1), 800e6, 62, 0.4)
    await search_ending(dut, name, 16, parameters, 62)


@cocotb.test()
async def top_band_late_capture_8_of_16(dut):
    """Late-capture window from 8/16 of a ring cycle, where raw window sums ended one band off."""
    await late_capture(dut, "top_band_late_capture_8_of_16", 8 / 16)


@cocotb.test()
async def top_band_late_capture_11_of_16(dut):
    """Late-capture window from 11/16 of a ring cycle, where raw window sums ended one band off."""
    await late_capture(dut, "top_band_late_capture_11_of_16", 11 / 16)


# injection crossings

@cocotb.test()
async def crossing_right(dut):
    """Acquisition lands on the right crossing, which CAL and tracking keep."""
    checks = Checks(dut, "crossing_right")
    rows = await run(dut, corner("tt"), 4000, 16, stop=stop_after_locked(200))
    index = check_locked(checks, rows, 16)
    if index is not None:
        checks.expect(all(row["crossing"] == 0 for row in rows[index:]),
                      "LOCKED on the wrong crossing")
        checks.expect(rows[-1]["crossing_moved"] == 0, "target moved on the right crossing")
    checks.done()


@cocotb.test()
async def crossing_wrong(dut):
    """The right crossing lies four TDC steps from the target, so acquisition lands on the wrong one."""
    checks = Checks(dut, "crossing_wrong")
    parameters = corner("tt", null_phase=1 / 16 + 1 / 2)
    rows = await run(dut, parameters, 6000, 16, stop=stop_after_locked(200))
    injected = first(rows, lambda row: row["state"] == INJECT)
    if injected is not None:
        checks.figure(f"injection turned on at the {'wrong' if rows[injected]['crossing'] else 'right'}"
                      f" crossing, slot {rows[injected]['slot']}")
    index = check_locked(checks, rows, 16)
    if index is not None:
        checks.expect(all(row["crossing"] == 0 for row in rows[index:]),
                      "LOCKED on the wrong crossing")
    checks.expect(rows[-1]["crossing_moved"] == 1, "crossing_moved not set")
    checks.figure(f"ended in {state_name(rows[-1]['state'])}, calibration error"
                  f" {rows[-1]['calibration_error']}, crossing_moved {rows[-1]['crossing_moved']}")
    checks.done()


# sampler calibration

async def calibration(dut, name, offset):
    checks = Checks(dut, name)
    parameters = corner("tt", sampler_offset=offset)
    rows = await run(dut, parameters, 4000, 16, stop=stop_after_locked(200))
    index = check_locked(checks, rows, 16)
    if index is not None:
        trim = rows[index]["trim"]
        step = parameters.trim_step
        residual = offset + (trim - 32) * step
        checks.figure(f"trim {trim} for a {offset * 1e12:+.0f} ps sampler offset,"
                      f" residual {residual * 1e12:+.1f} ps")
        checks.expect(abs(residual) <= 1.5 * step,
                      f"residual sampler offset {residual * 1e12:+.1f} ps after CAL")
        checks.expect(entries(rows, CAL) == 1, f"CAL entered {entries(rows, CAL)} times")
    checks.done()


@cocotb.test()
async def calibration_from_early_sampler(dut):
    """Sampler 20 ps ahead of the null, trim must rise."""
    await calibration(dut, "calibration_from_early_sampler", -20e-12)


@cocotb.test()
async def calibration_from_late_sampler(dut):
    """Sampler 20 ps after the null, trim must fall."""
    await calibration(dut, "calibration_from_late_sampler", 20e-12)


@cocotb.test()
async def calibration_null_outside_trim(dut):
    """Null beyond the trim range: calibration error, one more acquisition, then FAIL."""
    checks = Checks(dut, "calibration_null_outside_trim")
    parameters = corner("tt", sampler_offset=100e-12)
    rows = await run(dut, parameters, 6000, 16, stop=stop_after_state(FAIL, 100))
    check_failed(checks, rows, "calibration_error")
    calibrations = entries(rows, CAL)
    checks.expect(calibrations == 2, f"CAL entered {calibrations} times, not 2")
    first_cal = first(rows, lambda row: row["state"] == CAL)
    again = first(rows, lambda row: row["state"] == ACQUIRE, first_cal or 0)
    checks.expect(first_cal is not None and again is not None, "no acquisition after the first CAL")
    checks.figure(f"CAL entered {calibrations} times, ended in {state_name(rows[-1]['state'])}")
    checks.done()


async def run_off_zero_drift(dut, checks, parameters):
    """Run to lock with the ring sped up by 0.1% four cycles before CAL, so
    that the stored code is about three codes off zero drift."""
    # find where CAL starts in a plain run
    plain = await run(dut, parameters, 4000, 16, stop=stop_after_state(TRACK, 2))
    start = first(plain, lambda row: row["state"] == CAL)
    checks.expect(start is not None, "CAL never entered")
    start = start if start is not None else 1000
    return await run(dut, parameters, 4000, 16, stop=stop_after_locked(200),
                     events=Events(frequency_step=[(start - 4, 1e-3)]))


@cocotb.test()
async def calibration_off_zero_drift(dut):
    """Ring 0.1% faster than the stored code during CAL: the null search must still trim onto the null."""
    checks = Checks(dut, "calibration_off_zero_drift")
    parameters = corner("tt")

    shifted = await run_off_zero_drift(dut, checks, parameters)
    index = check_locked(checks, shifted, 16)
    cal = [row for row in shifted if row["state"] == CAL]
    if index is not None and cal:
        trim = shifted[index]["trim"]
        step = parameters.trim_step
        farthest = max(cal, key=lambda row: abs(row["trim"] - 32))["trim"]
        residual = (trim - 32) * step
        skipped = [row for row in cal if not row["inj_en"]]
        held = skipped[0]["trim"] if skipped else None
        checks.figure(f"first trim {held}, trim {trim} after CAL, residual {residual * 1e12:+.1f} ps,"
                      f" trim reached {farthest} in CAL, {len(skipped)} pulses left out over {len(cal)} cycles")
        checks.expect(held is not None, "no pulse left out in CAL")
        checks.expect(abs(residual) <= 1.5 * step, f"residual sampler offset {residual * 1e12:+.1f} ps after CAL")
        checks.expect(abs(farthest - 32) >= 4, f"the trim moved only to {farthest}, so the case set no offset")
    checks.done()


@cocotb.test()
async def calibration_search_at_trim_end(dut):
    """Null at trim 10 with the stored code off: the null search runs into code 0 and ends between the first trim and the null."""
    checks = Checks(dut, "calibration_search_at_trim_end")
    parameters = corner("tt", sampler_offset=(32 - 10) * 2.5e-12)

    shifted = await run_off_zero_drift(dut, checks, parameters)
    index = check_locked(checks, shifted, 16)
    cal = [row for row in shifted if row["state"] == CAL]
    skipped = [row for row in cal if not row["inj_en"]]
    if index is not None and skipped:
        held = skipped[0]["trim"]
        trim = shifted[index]["trim"]
        lowest = min(row["trim"] for row in cal)
        checks.figure(f"first trim {held}, null search down to {lowest}, trim {trim} after CAL against the null at 10")
        checks.expect(lowest == 0, f"the null search stopped at {lowest}, not at the end of the trim")
        checks.expect(held < trim <= 10, f"trim {trim} after CAL, not between the first trim {held} and the null")
    else:
        checks.expect(False, "no lock, or no pulse left out in CAL")
    checks.done()


# temperature ramp

@cocotb.test()
@cocotb.parametrize(ratio=[12, 16])
async def band_hops_over_temperature(dut, ratio):
    """Lock at -40 C, ramp to 125 C and back: LOCKED and clk_out unbroken throughout."""
    checks = Checks(dut, f"band_hops_over_temperature_{ratio}")
    settle, ramp, hold = 1500, 6000, 500
    profile = [(0, -40.0), (settle, -40.0), (settle + ramp, 125.0),
               (settle + ramp + hold, 125.0), (settle + 2 * ramp + hold, -40.0)]
    cycles = settle + 2 * ramp + 2 * hold
    rows = await run(dut, corner("tt"), cycles, ratio, events=Events(temperature=profile),
                     start=Start(temperature=-40.0))
    index = check_locked(checks, rows, ratio, least=cycles - settle)
    checks.expect(index is not None and index < settle, "not LOCKED before the ramp")
    if index is not None:
        after = rows[index:]
        hops = sum(1 for a, b in zip(after, after[1:]) if a["coarse"] != b["coarse"])
        bands = sorted({row["coarse"] for row in after})
        checks.figure(f"{hops} band hops over bands {bands[0]} to {bands[-1]},"
                      f" lock flag low in {sum(1 for row in after if not row['lock'])} cycles")
        checks.expect(hops >= 2, f"only {hops} band hops")

        # edges after each hop, for the bench's hop row
        try:
            worst, hop = edge_deviation_after_hops(after, HOP_SPAN, HOP_WINDOW)
        except LoopError as error:
            checks.expect(False, f"edge deviation after a hop not measured: {error}")
        else:
            checks.figure(f"edge deviation at most {worst * 1e12:.1f} ps over {HOP_WINDOW} cycles in the"
                          f" {HOP_SPAN} after a hop, worst after the hop at cycle {after[hop]['cycle']}"
                          f" to band {after[hop]['coarse']}")
            checks.value("hop_edge_dev_pp_ps", worst * 1e12)
        trims = sorted({row["trim"] for row in after})
        farthest = max(abs(row["trim"] - row["null_trim"]) for row in after)
        checks.figure(f"trim {trims[0]} to {trims[-1]} against the null at {after[0]['null_trim']:.1f},"
                      f" at most {farthest:.1f} codes off")
        checks.expect(farthest <= 1, f"trim {farthest:.1f} codes off the null over the ramp")
        check_skips(checks, rows, index)
    checks.done()


async def trim_over_temperature(dut, name, parameters, writes=()):
    """Lock at -40 C, then ramp to 125 C in 24000 cycles and hold for 4000."""
    checks = Checks(dut, name)
    settle, ramp, hold = 1500, 24000, 4000
    profile = [(0, -40.0), (settle, -40.0), (settle + ramp, 125.0)]
    cycles = settle + ramp + hold
    rows = await run(dut, parameters, cycles, 16,
                     events=Events(temperature=profile, writes=list(writes)),
                     start=Start(temperature=-40.0))
    index = check_locked(checks, rows, 16, least=cycles - settle)
    checks.expect(index is not None and index < settle, "not LOCKED before the ramp")
    return checks, rows, index


def trim_figures(checks, rows, index):
    """Trim against the null and the edge deviation at the start and at the end."""
    begin, end = rows[index:index + 1000], rows[-1000:]
    for label, window in (("at -40 C", begin), ("at 125 C", end)):
        checks.figure(f"{label}: trim {window[-1]['trim']}, null {window[-1]['null_trim']:.1f},"
                      f" edge deviation {edge_deviation(window) * 1e12:.1f} ps over {len(window)} cycles")


@cocotb.test()
async def trim_follows_null_over_temperature(dut):
    """The null moves from trim 36 at -40 C to 28 at 125 C: the trim follows it while LOCKED."""
    parameters = null_over_temperature(corner("tt"), 36, 28)
    checks, rows, index = await trim_over_temperature(
        dut, "trim_follows_null_over_temperature", parameters)
    if index is not None:
        trim_figures(checks, rows, index)
        check_skips(checks, rows, index)
        farthest = max(abs(row["trim"] - row["null_trim"]) for row in rows[index:])
        checks.figure(f"trim at most {farthest:.1f} codes from the null while LOCKED")
        last = rows[-1]
        checks.expect(abs(last["trim"] - last["null_trim"]) <= 2,
                      f"trim {last['trim']} at the end, null at {last['null_trim']:.1f}")
        moved = rows[index]["trim"] - last["trim"]
        checks.expect(moved >= 6, f"the trim moved by only {moved} codes")
    checks.done()


@cocotb.test()
async def trim_held_with_tracking_off(dut):
    """The same ramp with trim_track cleared in BIAS: no pulse left out, the trim held."""
    parameters = null_over_temperature(corner("tt"), 36, 28)
    checks, rows, index = await trim_over_temperature(
        dut, "trim_held_with_tracking_off", parameters, writes=[(2, CONTROL, SEQUENCE_HELD_TRIM)])
    if index is not None:
        trim_figures(checks, rows, index)
        skips = left_out(rows, index)
        checks.expect(not skips, f"{len(skips)} pulses left out in LOCKED")
        trims = sorted({row["trim"] for row in rows[index:]})
        checks.expect(len(trims) == 1, f"trim moved over the ramp ({trims[0]} to {trims[-1]})")
    checks.done()


# loss of lock

@cocotb.test()
async def loss_of_lock(dut):
    """A 2% jump of the ring frequency: injection and out_en off, search within two bands, lock again."""
    checks = Checks(dut, "loss_of_lock")
    locked = await run(dut, corner("tt"), 4000, 16, stop=stop_after_locked(100))
    jump = locked[-1]["cycle"] + 1 if locked_at(locked) is not None else 1000
    rows = await run(dut, corner("tt"), jump + 4000, 16,
                     events=Events(frequency_step=[(jump, 0.02)]))
    band = rows[jump - 1]["coarse"]
    checks.expect(rows[jump - 1]["state"] == LOCKED, "not LOCKED before the jump")
    dropped = first(rows, lambda row: not row["out_en"], jump)
    checks.expect(dropped is not None and dropped - jump <= 40, "out_en still on 40 cycles after the jump")
    if dropped is not None:
        checks.expect(not rows[dropped]["inj_en"], "injection left on after loss of lock")
        searched = {row["coarse"] for row in rows[dropped:] if row["state"] == SEARCH}
        checks.figure(f"lock lost {dropped - jump} cycles after the jump, band {band},"
                      f" searched bands {sorted(searched)}")
        checks.expect(searched and all(abs(code - band) <= 2 for code in searched),
                      f"searched bands {sorted(searched)} beyond two of band {band}")
        relocked = check_locked(checks, rows, 16, begin=dropped)
        if relocked is not None:
            checks.figure(f"locked again {relocked - dropped} cycles after the loss")
    checks.done()


# ratio written while running

@cocotb.test()
async def ratio_written_while_locked(dut):
    """Ratio 16 to 14 while LOCKED: out_en drops, search restarts, lock at 14."""
    checks = Checks(dut, "ratio_written_while_locked")
    locked = await run(dut, corner("tt"), 4000, 16, stop=stop_after_locked(100))
    write = locked[-1]["cycle"] + 1 if locked_at(locked) is not None else 1000
    rows = await run(dut, corner("tt"), write + 4000, 16,
                     events=Events(writes=[(write, RATIO, 14)]), stop=None)
    checks.expect(rows[write - 1]["state"] == LOCKED, "not LOCKED before the write")
    after = rows[write:write + 2]
    checks.expect(any(row["state"] == SEARCH for row in after),
                  f"{[state_name(row['state']) for row in after]} after the write, not SEARCH")
    checks.expect(not after[-1]["out_en"] and not after[-1]["inj_en"],
                  "out_en or injection on after the ratio write")
    searched = first(rows, lambda row: row["state"] == SEARCH, write)
    relocked = check_locked(checks, rows, 14, begin=searched or write)
    if relocked is not None:
        checks.figure(f"locked at ratio 14 {relocked - write} cycles after the write")
    checks.expect(all(row["out_en"] == 0 for row in rows[write + 2:relocked or len(rows)]),
                  "out_en on before the new lock")
    checks.done()


@cocotb.test()
async def ratio_outside_range(dut):
    """Ratio 31 written in BIAS, then 11, 17 and 31 while LOCKED at 16: each is
    ignored, the clock and its lock are kept, and ratio_error holds until a
    valid write of 14, which restarts the search and locks at 14."""
    checks = Checks(dut, "ratio_outside_range")
    locked = await run(dut, corner("tt"), 4000, 16, stop=stop_after_locked(100))
    write = locked[-1]["cycle"] + 1 if locked_at(locked) is not None else 1000
    bad = [(2, 31), (write, 11), (write + 40, 17), (write + 80, 31)]
    valid = write + 120
    writes = [(cycle, RATIO, value) for cycle, value in bad] + [(valid, RATIO, 14)]
    rows = await run(dut, corner("tt"), valid + 4000, 16, events=Events(writes=writes), stop=None)
    checks.expect(rows[write - 1]["state"] == LOCKED and rows[write - 1]["out_en"],
                  f"{state_name(rows[write - 1]['state'])} before the first write while locked, not LOCKED")
    held = rows[write - 1:valid]
    broken = [row["cycle"] for row in held if row["state"] != LOCKED or not row["out_en"]]
    checks.expect(not broken, f"left LOCKED at cycle {broken[0] if broken else 0} after an ignored write")
    wrong = [row["cycle"] for row in held if row["edges"] != 16]
    checks.expect(not wrong, f"{len(wrong)} cycles without 16 output edges after an ignored write")
    flagged = [row["ratio_error"] for row in rows[2:valid]]
    checks.expect(all(flagged), f"ratio_error clear in {flagged.count(0)} cycles between the first"
                  " ignored write and the valid one")
    checks.expect(rows[1]["ratio_error"] == 0, "ratio_error set before any write")
    checks.expect(rows[valid]["ratio_error"] == 0, "ratio_error still set after the valid write")
    after = rows[valid:valid + 2]
    checks.expect(any(row["state"] == SEARCH for row in after),
                  f"{[state_name(row['state']) for row in after]} after the valid write, not SEARCH")
    searched = first(rows, lambda row: row["state"] == SEARCH, valid)
    relocked = check_locked(checks, rows, 14, begin=searched or valid)
    if relocked is not None:
        checks.figure(f"locked at ratio 14 {relocked - valid} cycles after the valid write")
    checks.done()


# register map

async def bus_cycle(dut, address, value=None):
    dut.addr.value = address
    dut.we.value = 0 if value is None else 1
    if value is not None:
        dut.wdata.value = value
    await Timer(5, unit="ns")
    dut.clk_ctrl.value = 0
    await Timer(5, unit="ns")
    dut.we.value = 0
    dut.clk_ctrl.value = 1
    await Timer(5, unit="ns")
    return int(dut.rdata.value)


async def read(dut, address):
    dut.we.value = 0
    dut.addr.value = address
    await Timer(1, unit="ns")
    return int(dut.rdata.value)


# address, writable bits, reset value
WRITABLE = [
    (0x0, 0x01FF, 0x0103),
    (0x1, 0x001F, 16),
    (0x2, 0x03FF, 151),
    (0x3, 0x00FF, 4),
    (0x4, 0xFFFF, 0x1040),
    (0x5, 0xFFFF, (75 << 8) | 16),
    (0x6, 0xFFFF, 0x2221),
    (0x7, 0x003F, 32),
    (0x8, 0x007F, 64),
    (0x9, 0x003F, 0x2020),
    (0xA, 0x0007, 0),
]
READ_ONLY = [0xB, 0xC, 0xD, 0xE, 0xF]


@cocotb.test()
async def register_map(dut):
    """Reset values, write and read back every writable field, read-only fields ignore writes."""
    checks = Checks(dut, "register_map")
    dut.clk_ctrl.value = 1
    dut.tdc.value = 0b0100
    dut.count.value = 0
    dut.bb.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    await Timer(5, unit="ns")

    for address, mask, reset in WRITABLE:
        value = await read(dut, address)
        checks.expect(value == reset, f"address {address:#x} resets to {value:#06x}, not {reset:#06x}")

    # hold manual mode so the sequence does not move the read-only fields
    await bus_cycle(dut, CONTROL, 0)
    for address, mask, _ in WRITABLE:
        if address == RATIO:
            continue
        for pattern in (0xFFFF, 0x5555, 0xAAAA, 0x0000):
            written = pattern
            if address == CONTROL:
                written &= ~0x3
            await bus_cycle(dut, address, written)
            await bus_cycle(dut, STATUS)
            value = await read(dut, address)
            expected = written & mask
            if address == TRIM:
                # the trim in use follows the manual trim in manual mode
                expected |= expected << 8
            checks.expect(value == expected,
                          f"address {address:#x} reads {value:#06x} after {written:#06x},"
                          f" expected {expected:#06x}")
        await bus_cycle(dut, address, 0 if address != 0x1 else 16)

    # The ratio takes 12 to 16 alone. Any other write leaves it and sets
    # ratio_error (status bit 12) until the next valid write.
    ratio = 16
    for written in (12, 0xFFFF, 15, 11, 17, 31, 16, 0x0000, 0x5555, 0x0010 | 0x0100, 13, 14):
        await bus_cycle(dut, RATIO, written)
        valid = 12 <= written <= 16
        ratio = written if valid else ratio
        value = await read(dut, RATIO)
        error = (await read(dut, STATUS) >> 12) & 1
        checks.expect(value == ratio, f"ratio reads {value} after a write of {written:#06x}, expected {ratio}")
        checks.expect(error == (0 if valid else 1),
                      f"ratio_error reads {error} after a write of {written:#06x}, expected {0 if valid else 1}")
    await bus_cycle(dut, RATIO, 16)

    for address in READ_ONLY:
        before = await read(dut, address)
        await bus_cycle(dut, address, 0xFFFF)
        after = await read(dut, address)
        checks.expect(after == before, f"read-only address {address:#x} changed from {before:#06x}"
                      f" to {after:#06x} on a write")
        await bus_cycle(dut, address, 0x0000)
        after = await read(dut, address)
        checks.expect(after == before, f"read-only address {address:#x} changed from {before:#06x}"
                      f" to {after:#06x} on a write of 0")
    checks.done()
