"""Waveform measurements for the benches."""

import math

import numpy as np

# whole-cycle tolerance of a spectrum window, in reference cycles
WINDOW_TOLERANCE = 1e-3

# fewest input samples per output period that a spectrum may rest on
MIN_SAMPLES_PER_PERIOD = 8

# fewest output edges that a drift fit between two pulses may rest on
MIN_DRIFT_EDGES = 3

# Resample a spectrum at 128 points an output period and 4 points a sample of
# the waveform, whichever is more. The edge harmonics of a clock carry the
# reference modulation many times over and alias onto the carrier's sidebands
# if the grid is coarser than the waveform.
RESAMPLE_PER_PERIOD = 128
RESAMPLE_PER_SAMPLE = 4


def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _waveform(time, value):
    time = _vector("time", time)
    value = _vector("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points and value {value.size}")
    if time.size < 2:
        raise ValueError(f"a waveform needs at least two points, not {time.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _edges(name, edges):
    edges = _vector(name, edges)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def _positive(name, number):
    number = float(number)
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be a positive number, not {number}")
    return number


def _window(time, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ValueError("window limits must be finite")
    if stop <= start:
        raise ValueError(f"window stop {stop} is not after its start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start} to {stop} lies outside the waveform ({time[0]} to {time[-1]})"
        )
    return start, stop


def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge ('rise' or 'fall')."""
    time, value = _waveform(time, value)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # find sample pairs that straddle the level
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate linearly between the pair
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency over the whole periods between rising crossings in a window."""
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def locked_cycles(ref_edges, out_edges, ratio, lsb):
    """How many of the last ten reference cycles hold exactly ratio output
    edges at a phase within one LSB of the ten cycles' mean phase."""
    ref_edges = _edges("reference edges", ref_edges)
    out_edges = _edges("output edges", out_edges)
    if ref_edges.size < 11:
        raise ValueError(f"{ref_edges.size} reference edges, at least 11 needed")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, not {ratio}")
    lsb = _positive("lsb", lsb)
    period = 8 * lsb

    # count output edges in each of the last ten cycles
    starts = ref_edges[-11:-1]
    stops = ref_edges[-10:]
    counts = np.searchsorted(out_edges, stops) - np.searchsorted(out_edges, starts)

    # phase of the first output edge after each reference edge
    first = np.searchsorted(out_edges, starts)
    present = first < out_edges.size
    phase = np.full(starts.size, np.nan)
    phase[present] = out_edges[first[present]] - starts[present]
    if not np.any(present):
        return 0

    # Compare phases on the circle of one output period, so that an edge
    # dithering about the reference edge does not jump by a period.
    angle = 2 * np.pi * phase[present] / period
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    offset = np.full(starts.size, np.inf)
    offset[present] = (angle - mean + np.pi) % (2 * np.pi) - np.pi
    offset *= period / (2 * np.pi)

    locked = (counts == ratio) & (np.abs(offset) <= lsb)
    return int(np.count_nonzero(locked))


def edge_deviation_pp(out_edges, period):
    """Peak-to-peak deviation of consecutive edges from an ideal grid of the
    given period, its offset fitted by least squares; in seconds."""
    out_edges = _edges("output edges", out_edges)
    period = _positive("period", period)
    if out_edges.size < 2:
        raise ValueError(f"{out_edges.size} output edges, at least 2 needed")

    # refuse a missing or extra edge
    gaps = np.diff(out_edges) / period
    if np.any((gaps < 0.5) | (gaps > 1.5)):
        worst = gaps[np.argmax(np.abs(gaps - 1))]
        raise ValueError(f"edges are not consecutive: a gap of {worst:.3f} periods")

    residual = out_edges - period * np.arange(out_edges.size)
    residual -= residual.mean()
    return float(residual.max() - residual.min())


def drift_between_pulses(ref_edges, out_edges, ratio, period, after, before):
    """Drift of the output over each reference cycle, read between the
    injection pulses: a line is fitted through the output's rising edges
    from `after` past one reference edge to `before` ahead of the next, and
    the ideal period less the fitted one is taken ratio times. A ring that
    runs fast between pulses reads positive. One value a cycle, in seconds.
    """
    ref_edges = _edges("reference edges", ref_edges)
    out_edges = _edges("output edges", out_edges)
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, at least 2 needed")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, not {ratio}")
    period = _positive("period", period)
    after = _positive("after", after)
    before = _positive("before", before)

    drifts = []
    for index, (edge, following) in enumerate(zip(ref_edges[:-1], ref_edges[1:])):
        start, stop = edge + after, following - before
        if stop <= start:
            raise ValueError(f"cycle {index}: the guards leave no time between the pulses")
        inside = out_edges[(out_edges >= start) & (out_edges <= stop)]
        if inside.size < MIN_DRIFT_EDGES:
            raise ValueError(f"cycle {index}: {inside.size} output edges between the pulses,"
                             f" at least {MIN_DRIFT_EDGES} needed")

        # refuse a missing or extra edge
        gaps = np.diff(inside) / period
        if np.any((gaps < 0.5) | (gaps > 1.5)):
            worst = gaps[np.argmax(np.abs(gaps - 1))]
            raise ValueError(f"cycle {index}: edges are not consecutive, a gap of {worst:.3f} periods")

        fitted = np.polyfit(np.arange(inside.size), inside, 1)[0]
        drifts.append((period - fitted) * ratio)
    return np.array(drifts)


def spur_dbc(time, value, f_ref, f_out, start, stop):
    """Largest sideband at f_out +- k f_ref (k = 1 to N/2) relative to the
    carrier, in dBc, over a window of whole reference cycles."""
    time, value = _waveform(time, value)
    f_ref = _positive("f_ref", f_ref)
    f_out = _positive("f_out", f_out)
    start, stop = _window(time, start, stop)
    ratio = f_out / f_ref
    if ratio < 2:
        raise ValueError(f"f_out / f_ref = {ratio:.3f}, at least 2 needed")

    # check the window holds whole reference cycles
    span = stop - start
    cycles = span * f_ref
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WINDOW_TOLERANCE:
        raise ValueError(f"window holds {cycles:.6f} reference cycles, not a whole number")

    # check the waveform resolves the output
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_SAMPLES_PER_PERIOD * span * f_out:
        raise ValueError(
            f"{inside} samples in the window, fewer than {MIN_SAMPLES_PER_PERIOD} an output period"
        )

    # resample on a grid that repeats every reference cycle
    per_cycle = max(RESAMPLE_PER_PERIOD * math.ceil(ratio),
                    math.ceil(RESAMPLE_PER_SAMPLE * inside / whole))
    count = whole * per_cycle
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))

    # carrier bin and its sidebands, the bin width being f_ref / whole
    bin_width = 1 / span
    carrier = int(round(f_out / bin_width))
    orders = np.arange(1, int(ratio // 2) + 1)
    sidebands = np.concatenate([carrier - orders * whole, carrier + orders * whole])
    if sidebands.min() < 1 or sidebands.max() >= spectrum.size:
        raise ValueError("sidebands fall outside the spectrum")

    # the carrier must be the largest line in the sideband span
    near = spectrum[sidebands.min():sidebands.max() + 1]
    if spectrum[carrier] <= 0 or near.max() > spectrum[carrier]:
        strongest = (sidebands.min() + int(np.argmax(near))) * bin_width
        raise ValueError(
            f"the line at {strongest:.6g} Hz is larger than the carrier at {carrier * bin_width:.6g} Hz"
        )

    worst = spectrum[sidebands].max()
    return float(20 * np.log10(max(worst / spectrum[carrier], 1e-15)))


def window_mean(time, value, start, stop):
    """Time average of a waveform over a window, by trapezoids on its own
    (non-uniform) time steps, the window's ends interpolated."""
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def average_power(time, current, voltage, start, stop):
    """Mean of -current x voltage over a window, in watts (a supply that
    delivers power reports a negative current)."""
    time, current = _waveform(time, current)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, float(voltage))
    voltage = _vector("voltage", voltage)
    if voltage.size != time.size:
        raise ValueError(f"time has {time.size} points and voltage {voltage.size}")
    return window_mean(time, -current * voltage, start, stop)


def ring_leads(ref_edges, out_edges, period):
    """For each reference edge, the time since the last output edge before it.

    The lead grows when the output runs ahead of the reference. Every
    reference edge must have an output edge within one period before it.
    """
    ref_edges = _edges("reference edges", ref_edges)
    out_edges = _edges("output edges", out_edges)
    period = _positive("period", period)
    if ref_edges.size < 1:
        raise ValueError("no reference edges")

    last = np.searchsorted(out_edges, ref_edges) - 1
    if np.any(last < 0):
        raise ValueError("a reference edge comes before the first output edge")
    leads = ref_edges - out_edges[last]
    if np.any(leads > 1.5 * period):
        worst = leads.max() / period
        raise ValueError(f"no output edge within {worst:.2f} periods before a reference edge")
    return leads


def step_response(leads, shifts, step, baseline, period):
    """Output phase move at each reference edge as a fraction of a reference
    phase step.

    shifts holds how late each reference edge is against the unstepped grid,
    and baseline the lead at which the loop sat before the step. The output
    phase on the unstepped grid is shift - lead, wrapped into one output
    period about the baseline.
    """
    leads = _vector("leads", leads)
    shifts = _vector("shifts", shifts)
    if leads.size != shifts.size:
        raise ValueError(f"{leads.size} leads for {shifts.size} shifts")
    if leads.size < 1:
        raise ValueError("no leads")
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"step must be a finite non-zero time, not {step}")
    baseline = float(baseline)
    if not math.isfinite(baseline):
        raise ValueError("baseline must be finite")
    period = _positive("period", period)

    moved = shifts - (leads - baseline)
    moved = (moved + period / 2) % period - period / 2
    return moved / step


def agreement_pct(measured, modelled):
    """Largest difference between two step responses, cycle by cycle, in
    percent of the step."""
    measured = _vector("measured response", measured)
    modelled = _vector("modelled response", modelled)
    if measured.size != modelled.size:
        raise ValueError(f"responses of {measured.size} and {modelled.size} cycles")
    if measured.size < 1:
        raise ValueError("empty responses")
    return float(100 * np.max(np.abs(measured - modelled)))
