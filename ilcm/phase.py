"""Injection and TDC phase measurements."""

import math

import numpy as np

from ilcm.measure import _edges, _positive, _vector

# fewest crossings that a phase fit before or after a pulse may rest on
MIN_BEFORE = 3
MIN_AFTER = 2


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


def null_and_beta(positions, corrections, span):
    """Null of a correction curve and the fraction of an error removed there.

    The null is where the correction falls through zero (a crossing early in
    the pulse is held back, a late one pulled forward), interpolated between
    the two points that bracket it. beta is minus the slope of a straight
    line fitted to the points within `span` of the null. Fails when the
    curve has no such fall or not one.
    """
    positions = _vector("positions", positions)
    corrections = _vector("corrections", corrections)
    span = _positive("span", span)
    if positions.size != corrections.size:
        raise ValueError(f"{positions.size} positions and {corrections.size} corrections")
    if positions.size < 3:
        raise ValueError(f"{positions.size} points, at least 3 needed")
    order = np.argsort(positions)
    x, y = positions[order], corrections[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two points share a position")

    # find the single fall through zero
    falls = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    if falls.size != 1:
        raise ValueError(f"{falls.size} falls of the correction through zero, exactly 1 needed")
    low = falls[0]
    null = x[low] + y[low] / (y[low] - y[low + 1]) * (x[low + 1] - x[low])

    # fit the slope about the null
    near = np.abs(x - null) <= span
    near[low] = near[low + 1] = True
    slope = np.polyfit(x[near], y[near], 1)[0]
    return float(null), float(-slope)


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
