"""Injection and TDC phase measurements."""

import math

import numpy as np

from ilcm.measure import _edges, _positive, _vector

# fewest crossings that a phase fit before or after a pulse may rest on
MIN_BEFORE = 3
MIN_AFTER = 2

# fewest points within the span on each side of an injection null
MIN_SIDE = 2
NULL_ITERATIONS = 8


def correction_curve(crossings, pulse_starts, pulse_stops, before, settle, guard=0.0):
    """Phase correction of a ring by each injection pulse against where its
    crossing falls in the pulse.

    crossings holds every zero crossing of the injected stage (both
    directions), so a half period separates neighbours. For each pulse the
    crossings within `before` ahead of its start are fitted by a line, and
    the crossings from `settle` after its start up to the next pulse are
    compared with that line. Returns the position of the fitted crossing
    nearest the pulse centre, measured from the pulse start, and the mean
    delay of the later crossings against the fit (positive: the ring was
    held back), both in seconds, one pair a pulse that has a next pulse.
    """
    crossings = _edges("crossings", crossings)
    starts = _edges("pulse starts", pulse_starts)
    stops = _vector("pulse stops", pulse_stops)
    before = _positive("before", before)
    settle = _positive("settle", settle)
    guard = float(guard)
    if stops.size != starts.size:
        raise ValueError(f"{starts.size} pulse starts and {stops.size} pulse stops")
    if np.any(stops <= starts):
        raise ValueError("a pulse stops before it starts")
    if starts.size < 2:
        raise ValueError(f"{starts.size} pulses, at least 2 needed")

    positions, corrections = [], []
    for index in range(starts.size - 1):
        start, stop, following = starts[index], stops[index], starts[index + 1]

        # fit the crossings ahead of the pulse
        ahead = crossings[(crossings >= start - before) & (crossings < start - guard)]
        if ahead.size < MIN_BEFORE:
            raise ValueError(f"pulse {index}: {ahead.size} crossings before it, at least {MIN_BEFORE} needed")
        half, origin = np.polyfit(np.arange(ahead.size), ahead, 1)
        if half <= 0:
            raise ValueError(f"pulse {index}: crossings do not advance")

        # compare the settled crossings with the fit
        later = crossings[(crossings >= start + settle) & (crossings < following - guard)]
        if later.size < MIN_AFTER:
            raise ValueError(f"pulse {index}: {later.size} settled crossings after it, at least {MIN_AFTER} needed")
        count = np.round((later - origin) / half)
        corrections.append(float(np.mean(later - (origin + count * half))))

        # place the fitted crossing nearest the pulse centre
        centre = (start + stop) / 2
        nearest = origin + np.round((centre - origin) / half) * half
        positions.append(float(nearest - start))
    return np.array(positions), np.array(corrections)


def null_and_beta(positions, corrections, span, least=MIN_SIDE):
    """Null of a correction curve and the fraction of an error removed there;
    see line_about_null."""
    null, beta, _ = line_about_null(positions, corrections, span, least)
    return null, beta


def line_about_null(positions, corrections, span, least=MIN_SIDE):
    """Null of a correction curve, the fraction of an error removed there
    (beta) and the number of points that the line rests on.

    A crossing early in the pulse is held back and a late one pulled
    forward, so the correction falls through zero at the null. A straight
    line is fitted to every point within `span` of the null, the null is
    moved to the line's zero, and the fit is repeated until the points
    within the span stay the same. beta is minus the line's slope. Fails
    unless at least `least` points lie within the span on each side of the
    null, because a line through one side and a far point is a chord and
    not the slope at the null. Points beyond the span must have the sign
    of their side.
    """
    positions = _vector("positions", positions)
    corrections = _vector("corrections", corrections)
    span = _positive("span", span)
    if int(least) != least or least < 1:
        raise ValueError(f"least must be a whole number of at least 1, not {least}")
    if positions.size != corrections.size:
        raise ValueError(f"{positions.size} positions and {corrections.size} corrections")
    if positions.size < 2 * least:
        raise ValueError(f"{positions.size} points, at least {2 * least} needed")
    order = np.argsort(positions)
    x, y = positions[order], corrections[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two points share a position")

    # start from the falls through zero, which noise may split near the null
    falls = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    if falls.size == 0:
        raise ValueError("the correction never falls through zero")
    zeros = x[falls] + y[falls] / (y[falls] - y[falls + 1]) * (x[falls + 1] - x[falls])
    if zeros.max() - zeros.min() > span:
        raise ValueError(f"{falls.size} falls of the correction through zero, further apart than the span")
    null = float(np.mean(zeros))

    # Fit about the null until the points within the span stay the same. A
    # point near either end of the span can drop in and out as the null
    # moves, so a selection that comes back is widened to every point that
    # the cycle visited and fitted once more.
    near, seen, cycled = None, [], False
    for _ in range(NULL_ITERATIONS):
        inside = np.abs(x - null) <= span
        if near is not None and np.array_equal(inside, near):
            break
        if cycled:
            break
        earlier = [index for index, selection in enumerate(seen) if np.array_equal(selection, inside)]
        if earlier:
            inside = np.logical_or.reduce(seen[earlier[0]:])
            cycled = True
        seen.append(inside)
        near = inside
        before = np.count_nonzero(near & (x < null))
        after = np.count_nonzero(near & (x >= null))
        if before < least or after < least:
            raise ValueError(f"{before} points within the span before the null and {after} after it,"
                             f" at least {least} needed on each side")
        slope, offset = np.polyfit(x[near], y[near], 1)
        if slope >= 0:
            raise ValueError("the correction rises through the null")
        null = float(-offset / slope)
    else:
        raise ValueError(f"the points about the null still changed after {NULL_ITERATIONS} fits")

    # check the signs beyond the span
    if np.any(y[x < null - span] <= 0) or np.any(y[x > null + span] >= 0):
        raise ValueError("a point beyond the span has the sign of the other side of the null")
    return null, float(-slope), int(np.count_nonzero(near))


def largest_move(positions):
    """Largest change of a held crossing's place in the pulse from one pulse
    to the next, from its positions in successive pulses (in time order)."""
    positions = _vector("positions", positions)
    if positions.size < 2:
        raise ValueError(f"{positions.size} positions, at least 2 needed")
    return float(np.max(np.abs(np.diff(positions))))


def largest_step_near_null(positions, corrections, null, span):
    """Largest change of the correction between neighbouring points of a
    correction curve, sorted by position, among the points within span of
    the null."""
    positions = _vector("positions", positions)
    corrections = _vector("corrections", corrections)
    span = _positive("span", span)
    null = float(null)
    if not math.isfinite(null):
        raise ValueError("null must be finite")
    if positions.size != corrections.size:
        raise ValueError(f"{positions.size} positions and {corrections.size} corrections")

    # neighbours within the span
    inside = np.abs(positions - null) <= span
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{np.count_nonzero(inside)} points within the span of the null, at least 2 needed")
    order = np.argsort(positions[inside])
    if np.any(np.diff(positions[inside][order]) <= 0):
        raise ValueError("two points share a position")
    return float(np.max(np.abs(np.diff(corrections[inside][order]))))


def fine_gain(codes, frequencies, least_span):
    """Frequency step of one fine code, the slope of a least-squares line
    through free-running runs of one band. Fails when the codes span less
    than least_span or the frequency does not rise with the code."""
    codes = _vector("codes", codes)
    frequencies = _vector("frequencies", frequencies)
    least_span = _positive("least span", least_span)
    if codes.size != frequencies.size:
        raise ValueError(f"{codes.size} codes and {frequencies.size} frequencies")
    if np.unique(codes).size < 3:
        raise ValueError(f"{np.unique(codes).size} distinct codes, at least 3 needed")
    if codes.max() - codes.min() < least_span:
        raise ValueError(f"the codes span {codes.max() - codes.min():g}, at least {least_span:g} needed")
    slope = float(np.polyfit(codes, frequencies, 1)[0])
    if slope <= 0:
        raise ValueError("the frequency does not rise with the fine code")
    return slope


def mean_frequency(rising, start, stop):
    """Mean frequency of a ring between two instants, from its phase at each,
    interpolated between the rising crossings on either side."""
    rising = _edges("rising crossings", rising)
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"the window {start} to {stop} is empty or not finite")
    if rising.size < 2 or start < rising[0] or stop >= rising[-1]:
        raise ValueError("the window does not lie inside the crossings")
    turns = np.interp([start, stop], rising, np.arange(rising.size))
    return float((turns[1] - turns[0]) / (stop - start))


def step_under_drift(times, values, later):
    """Step of a reading between an earlier and a later group, under a
    drift common to both: the least-squares fit of value = a + b t + step
    for the later group. Each group needs at least two readings."""
    times = _vector("times", times)
    values = _vector("values", values)
    later = np.asarray(later)
    if not (times.size == values.size == later.size):
        raise ValueError(f"{times.size} times, {values.size} values and {later.size} group marks")
    if later.dtype != bool:
        raise ValueError("group marks must be true or false")
    if np.count_nonzero(later) < 2 or np.count_nonzero(~later) < 2:
        raise ValueError("each group needs at least two readings")
    if np.unique(times).size != times.size:
        raise ValueError("two readings share a time")
    scale = np.ptp(times)
    design = np.column_stack([np.ones(times.size), (times - times.mean()) / scale, later.astype(float)])
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    return float(solution[2])


def zero_shift_codes(held, bias, lag, code_drift):
    """Zero-drift fine code with injection on less the free-running one.

    held is the correction that settled injection holds a cycle, and bias
    what the same measurement reads with injection off, so their difference
    is the true correction. lag is how far the free-running ring falls behind
    the reference a cycle, and code_drift how much one fine code reduces
    that lag. All but the last are in seconds a reference cycle.
    """
    code_drift = _positive("code drift", code_drift)
    values = [float(value) for value in (held, bias, lag)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("held, bias and lag must be finite")
    held, bias, lag = values

    # The injected ring's own lag is minus the true correction.
    return ((bias - held) - lag) / code_drift


def flip_code(codes, signs):
    """Lowest code at which a sampler output takes the value that it keeps up
    to the highest code, from readings at distinct codes; fails unless the
    readings change exactly once."""
    codes = _vector("codes", codes)
    signs = _vector("signs", signs)
    if codes.size != signs.size:
        raise ValueError(f"{codes.size} codes and {signs.size} readings")
    if codes.size < 2:
        raise ValueError(f"{codes.size} readings, at least 2 needed")
    if not np.all(np.isin(signs, (0, 1))):
        raise ValueError("readings must be 0 or 1")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be integers")
    order = np.argsort(codes)
    codes, signs = codes[order], signs[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a code is read twice")
    changes = np.flatnonzero(np.diff(signs) != 0)
    if changes.size != 1:
        raise ValueError(f"the readings change {changes.size} times, exactly once needed")
    return int(codes[changes[0] + 1])


def ring_phase(times, rising):
    """Phase (0 to 1) of each time within the ring cycle that holds it, from
    the ring's rising crossings on either side."""
    times = _vector("times", times)
    rising = _edges("rising crossings", rising)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising crossings, at least 2 needed")
    if times.size and (times.min() < rising[0] or times.max() >= rising[-1]):
        raise ValueError("a time lies outside the crossings")
    index = np.searchsorted(rising, times, side="right") - 1
    return (times - rising[index]) / (rising[index + 1] - rising[index])


def tdc_dnl(phases, words, states=8):
    """DNL in LSB of each TDC state from samples at known ring phases.

    Every state must hold one unbroken arc of the cycle. A state's width runs
    between the midpoints of the sample pairs at its two ends, so the figure
    is good to the spacing of the samples. Returns the states in the order
    that they follow around the cycle, and their DNL.
    """
    phases = _vector("phases", phases)
    words = _vector("words", words)
    if phases.size != words.size:
        raise ValueError(f"{phases.size} phases and {words.size} words")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in 0 to 1")
    if int(states) != states or states < 2:
        raise ValueError(f"states must be an integer of at least 2, not {states}")
    order = np.argsort(phases)
    x, w = phases[order], words[order]
    if np.unique(w).size != states:
        raise ValueError(f"{np.unique(w).size} distinct words, {states} expected")

    # boundaries around the circle
    following = np.roll(w, -1)
    change = np.flatnonzero(w != following)
    if change.size != states:
        raise ValueError(f"{change.size} changes of state around the cycle, {states} expected (a broken arc)")
    gap = np.roll(x, -1)[change] - x[change]
    gap[gap < 0] += 1
    # The boundary after the last sample may pass 1, which keeps the order.
    boundary = x[change] + gap / 2

    # widths between successive boundaries
    widths = np.diff(np.concatenate([boundary, [boundary[0] + 1]]))
    names = following[change]
    if np.unique(names).size != states:
        raise ValueError("a state holds more than one arc")
    lsb = 1 / states
    return names.astype(int), widths / lsb - 1


def crossing_dnl(times, labels, windows, states=8):
    """DNL in LSB of the gaps between successive crossings of the TDC's
    input pairs, each gap named by the crossing that ends it.

    times holds the crossings of every pair in both directions and labels
    names each one. A gap counts when both of its crossings lie within one
    of the windows, given as (start, stop) pairs. Each name's mean gap is
    taken against the mean over all names. Returns the names in order and
    their DNL.
    """
    times = _vector("times", times)
    labels = _vector("labels", labels)
    if times.size != labels.size:
        raise ValueError(f"{times.size} crossings and {labels.size} labels")
    if int(states) != states or states < 2:
        raise ValueError(f"states must be an integer of at least 2, not {states}")
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0:
        raise ValueError("windows must be (start, stop) pairs")
    if not np.all(np.isfinite(windows)) or np.any(windows[:, 1] <= windows[:, 0]):
        raise ValueError("every window must be finite and end after it starts")
    order = np.argsort(times)
    times, labels = times[order], labels[order]

    # gaps with both ends in one window
    gaps = {}
    for start, stop in windows:
        inside = np.flatnonzero((times >= start) & (times < stop))
        for first, second in zip(inside[:-1], inside[1:]):
            if labels[first] == labels[second]:
                raise ValueError(f"two crossings of {labels[first]:g} in a row at {times[second]:.4e} s")
            gaps.setdefault(labels[second], []).append(times[second] - times[first])
    if len(gaps) != states:
        raise ValueError(f"{len(gaps)} kinds of crossing in the windows, {states} expected")

    names = np.array(sorted(gaps))
    means = np.array([np.mean(gaps[name]) for name in names])
    return names.astype(int), means / np.mean(means) - 1


def worst(values):
    """Largest magnitude of a set of values."""
    values = _vector("values", values)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


def codes_from_ratio(fraction, step):
    """Codes of a fine DAC spanned by a relative frequency difference, given
    the relative frequency of one step."""
    step = _positive("step", step)
    fraction = float(fraction)
    if not math.isfinite(fraction):
        raise ValueError("fraction must be finite")
    return fraction / step
