"""Closed loop of the logic around the model"""

import dataclasses
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from model.core import Outputs, Ring
from model.parameters import Parameters, from_dict

ROOT = Path(__file__).resolve().parents[1]
TOPLEVEL = "ilcm_ctrl"
REFERENCE_NS = 20
REQUEST = "ILCM_MODEL_REQUEST"

# status register fields: address, then (low bit, width) of each field
STATUS_ADDRESS = 0xC
STATUS_FIELDS = {
    "state": (0, 4),
    "status_tdc": (4, 4),
    "lock": (8, 1),
    "range_error": (9, 1),
    "calibration_error": (10, 1),
    "crossing_moved": (11, 1),
    "ratio_error": (12, 1),
}

STATES = {
    0: "MANUAL", 1: "BIAS", 2: "RING", 3: "SEARCH", 4: "ACQUIRE",
    5: "INJECT", 6: "CAL", 7: "TRACK", 8: "LOCKED", 9: "FAIL",
}
LOCKED = 8


class LoopError(RuntimeError):
    pass


@dataclass
class Start:
    """Where a run begins: from reset, or with registers written and state deposited."""

    writes: list = field(default_factory=list)
    deposits: dict = field(default_factory=dict)
    phase_error: float = 0.0
    temperature: float | None = None


@dataclass
class Events:
    """What happens to the loop during a run, by reference cycle."""

    # (cycle, temperature), linear between points
    temperature: list = field(default_factory=list)
    # (cycle, seconds): every reference edge after this cycle comes later
    reference_step: list = field(default_factory=list)
    # (cycle, relative change of the ring frequency at every code)
    frequency_step: list = field(default_factory=list)
    # (cycle, address, value), taken at that cycle's falling edge
    writes: list = field(default_factory=list)


def temperature_at(profile, cycle):
    if not profile:
        return None
    points = sorted(profile)
    if cycle <= points[0][0]:
        return points[0][1]
    for (c0, t0), (c1, t1) in zip(points, points[1:]):
        if c0 <= cycle <= c1:
            return t0 + (t1 - t0) * (cycle - c0) / max(c1 - c0, 1)
    return points[-1][1]


def field_value(word, name):
    low, width = STATUS_FIELDS[name]
    return (word >> low) & ((1 << width) - 1)


def resolve(dut, path):
    handle = dut
    for part in path.split("."):
        handle = getattr(handle, part)
    return handle


def integer(handle):
    value = handle.value
    if not value.is_resolvable:
        raise LoopError(f"{handle._name} is {value} (unknown)")
    return int(value)


async def close_loop(dut, parameters=None, cycles=1000, start=None, events=None, log=None,
                     stop=None):
    """Run the logic against the model; returns one row a reference cycle.

    stop(row) may end the run early by returning True.
    """
    from cocotb.triggers import Timer

    parameters = parameters or Parameters()
    start = start or Start()
    events = events or Events()
    ring = Ring(parameters, start.temperature)
    trim_bits = len(dut.trk_trim)

    async def half(ns):
        await Timer(ns, unit="ns")

    def drive(edge):
        dut.tdc.value = edge.tdc
        dut.count.value = edge.count
        dut.bb.value = edge.bb

    def outputs():
        return Outputs(
            coarse=integer(dut.coarse), fine=integer(dut.fine), trim=integer(dut.trk_trim),
            bias_en=bool(integer(dut.bias_en)), ring_en=bool(integer(dut.ring_en)),
            inj_en=bool(integer(dut.inj_en)), out_en=bool(integer(dut.out_en)),
            trim_bits=trim_bits)

    # reset with every input driven
    dut.clk_ctrl.value = 1
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = STATUS_ADDRESS
    dut.wdata.value = 0
    drive(ring.edge())
    for _ in range(2):
        await half(10)
        dut.clk_ctrl.value = 0
        await half(10)
        dut.clk_ctrl.value = 1
    await half(1)
    dut.rst_n.value = 1
    await half(9)

    # preset registers, one write a falling edge, ring held
    for address, value in start.writes:
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        dut.clk_ctrl.value = 0
        await half(1)
        dut.we.value = 0
        dut.addr.value = STATUS_ADDRESS
        await half(9)
        dut.clk_ctrl.value = 1
        await half(10)
    # one idle cycle, because the enables follow their register an edge later
    if start.writes:
        dut.clk_ctrl.value = 0
        await half(10)
        dut.clk_ctrl.value = 1
        await half(10)
    for path, value in start.deposits.items():
        resolve(dut, path).value = value
    await half(0.001)
    ring.active = outputs()
    if start.writes:
        ring.phase = parameters.null_phase + start.phase_error / ring.period()

    # the port takes one write a falling edge
    writes = {}
    for cycle, address, value in events.writes:
        if cycle in writes:
            raise LoopError(f"two register writes in cycle {cycle}")
        writes[cycle] = (address, value)
    steps = dict((cycle, value) for cycle, value in events.reference_step)
    jumps = dict((cycle, value) for cycle, value in events.frequency_step)

    # falling edge of cycle 0, counted from the release of reset
    idle = 1 if start.writes else 0
    first_edge_ns = 9 + REFERENCE_NS * (len(start.writes) + idle) + 10

    # one reference cycle: edge, falling edge, ring to the next edge
    rows = []
    for cycle in range(cycles):
        temperature = temperature_at(events.temperature, cycle)
        if temperature is not None:
            ring.temperature = temperature
        if cycle in jumps:
            ring.scale *= 1 + jumps[cycle]

        edge = ring.edge()
        drive(edge)
        if cycle in writes:
            address, value = writes[cycle]
            dut.addr.value = address
            dut.wdata.value = value
            dut.we.value = 1
        await half(10)
        dut.clk_ctrl.value = 0
        await half(1)
        dut.we.value = 0
        dut.addr.value = STATUS_ADDRESS
        now = outputs()
        ring.apply(now)
        if cycle in steps:
            ring.step_reference(steps[cycle])
        edges = ring.advance()
        await half(9)
        status = integer(dut.rdata)
        dut.clk_ctrl.value = 1

        row = {
            "cycle": cycle,
            "time": (first_edge_ns + REFERENCE_NS * cycle) * 1e-9,
            "state": field_value(status, "state"),
            "lock": field_value(status, "lock"),
            "range_error": field_value(status, "range_error"),
            "status": status,
            "coarse": now.coarse,
            "fine": now.fine,
            "trim": now.trim,
            "bias_en": int(now.bias_en),
            "ring_en": int(now.ring_en),
            "inj_en": int(now.inj_en),
            "out_en": int(now.out_en),
            "tdc": edge.tdc,
            "slot": edge.slot,
            "count": edge.count,
            "bb": edge.bb,
            "crossing": edge.crossing,
            "phase_error": edge.phase_error,
            "phase_error_after": edge.phase_error_after,
            "null_trim": ring.null_trim(trim_bits),
            "edges": edges,
            "temperature": ring.temperature,
        }
        for name in STATUS_FIELDS:
            if name not in row:
                row[name] = field_value(status, name)
        rows.append(row)
        if log and cycle % 1000 == 0:
            log(f"cycle {cycle}: {STATES.get(row['state'], row['state'])},"
                f" codes {row['coarse']} {row['fine']}, trim {row['trim']}")
        if stop and stop(row):
            break
    return rows


# runs from outside the simulator

def lock_time(rows):
    """Seconds from the release of reset to LOCKED with out_en, or None."""
    for row in rows:
        if row["state"] == LOCKED and row["out_en"]:
            return row["time"]
    return None


def edge_deviation(rows):
    """Peak-to-peak time error of the ring's edges against the ideal grid, in seconds.

    Between two reference edges the error runs in a line from its value
    after one pulse to its value before the next, so the extremes lie among
    those values.
    """
    if not rows:
        raise LoopError("no cycles to measure the edge deviation over")
    values = []
    for row in rows:
        for name in ("phase_error", "phase_error_after"):
            value = row.get(name)
            if not isinstance(value, (int, float)) or value != value:
                raise LoopError(f"cycle {row.get('cycle')} has no {name}")
            values.append(value)
    return max(values) - min(values)


def hops_in_locked(rows):
    """Indices of the cycles at which the logic moved the band while LOCKED
    with out_en, the cycle before it LOCKED too."""
    hops = []
    for index in range(1, len(rows)):
        row, before = rows[index], rows[index - 1]
        try:
            locked = row["state"] == before["state"] == LOCKED and row["out_en"]
            moved = row["coarse"] != before["coarse"]
        except KeyError as error:
            raise LoopError(f"cycle {row.get('cycle', index)} has no {error}") from error
        if locked and moved:
            hops.append(index)
    return hops


def edge_deviation_after_hops(rows, span=50, window=10):
    """Largest edge deviation over window cycles that start at or after a
    band hop in LOCKED and end within span cycles of it, in seconds, with
    the index of that hop. A hop with fewer than span cycles after it is
    left out, and a run with no such hop fails."""
    if window < 1 or span < window:
        raise LoopError(f"a window of {window} cycles does not fit in {span}")
    worst, worst_hop = None, None
    for hop in hops_in_locked(rows):
        if hop + span > len(rows):
            continue
        for start in range(hop, hop + span - window + 1):
            value = edge_deviation(rows[start:start + window])
            if worst is None or value > worst:
                worst, worst_hop = value, hop
    if worst is None:
        raise LoopError(f"no band hop in LOCKED with {span} cycles after it")
    return worst, worst_hop


def sources(rtl=None):
    return sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))


def build(folder, rtl=None):
    """Compile the logic with Icarus; rtl names another copy of rtl/."""
    from cocotb_tools.runner import get_runner

    files = sources(rtl)
    if not files:
        raise LoopError(f"no SystemVerilog sources in {rtl or ROOT / 'rtl'}")
    runner = get_runner("icarus")
    runner.build(
        sources=files, hdl_toplevel=TOPLEVEL, build_dir=Path(folder) / "icarus", always=True,
        timescale=("1ns", "1ps"), log_file=Path(folder) / "build.log")
    return runner


def to_request(parameters, cycles, start, events):
    return {
        "parameters": json.loads(parameters.to_json()),
        "cycles": cycles,
        "start": dataclasses.asdict(start),
        "events": dataclasses.asdict(events),
    }


def run(parameters=None, cycles=1000, start=None, events=None, folder=None, runner=None):
    """Build the logic in Icarus, close the loop and return the trace rows."""
    parameters = parameters or Parameters()
    folder = Path(folder or ROOT / "build" / "model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "request.json"
    trace = folder / "trace.json"
    request.write_text(json.dumps(to_request(parameters, cycles, start or Start(),
                                             events or Events()), indent=1))
    trace.unlink(missing_ok=True)
    runner = runner or build(folder)
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {REQUEST: str(request)}
    runner.test(
        test_module="model.cosim", hdl_toplevel=TOPLEVEL, testcase="closed_loop_request",
        build_dir=folder / "icarus", test_dir=folder, extra_env=environment,
        results_xml=str(folder / "results.xml"), log_file=folder / "run.log")
    if not trace.exists():
        raise LoopError(f"the loop run wrote no trace, see {folder / 'run.log'}")
    return json.loads(trace.read_text())


def from_request(data):
    start = Start(**data.get("start", {}))
    start.writes = [tuple(item) for item in start.writes]
    events = Events(**data.get("events", {}))
    return from_dict(data.get("parameters", {})), int(data["cycles"]), start, events


if "cocotb" in sys.modules:
    import cocotb

    @cocotb.test()
    async def closed_loop_request(dut):
        """Run the loop that the request file describes."""
        request = Path(os.environ[REQUEST])
        parameters, cycles, start, events = from_request(json.loads(request.read_text()))
        rows = await close_loop(dut, parameters, cycles, start, events, log=dut._log.info)
        (request.parent / "trace.json").write_text(json.dumps(rows))
