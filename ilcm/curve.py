"""Correction curve for the model."""

import numpy as np

from ilcm.measure import _positive, _vector

# fewest points within the span on each side of the null
MIN_NEAR = 2


def model_curve(positions, corrections, null, beta, span):
    """Correction curve of the edge-by-edge model from measured points.

    Positions are moved so that the null sits at zero. Points within `span`
    of the null are replaced by the line of slope -beta through the null at
    -span, 0 and +span, because single points there scatter by a few
    picoseconds and the model's beta is the slope at the null. The points
    beyond are kept, and points that share a position are averaged. Returns
    ((position, correction), ...) in rising position, in seconds.
    """
    positions = _vector("positions", positions)
    corrections = _vector("corrections", corrections)
    span = _positive("span", span)
    beta = _positive("beta", beta)
    null = float(null)
    if not np.isfinite(null):
        raise ValueError("null must be finite")
    if positions.size != corrections.size:
        raise ValueError(f"{positions.size} positions and {corrections.size} corrections")

    # Require points on both sides within the span, because a fit to one
    # side and a far point is a chord, not the slope at the null.
    x = positions - null
    for side, name in ((x < 0, "before"), (x > 0, "after")):
        count = np.count_nonzero(side & (np.abs(x) <= span))
        if count < MIN_NEAR:
            raise ValueError(f"{count} points within the span {name} the null, at least {MIN_NEAR} needed")

    # keep the points beyond the span
    outside = np.abs(x) > span
    kept = {}
    for position, correction in zip(x[outside], corrections[outside]):
        kept.setdefault(round(position * 1e15), []).append(correction)
    if not any(key < 0 for key in kept) or not any(key > 0 for key in kept):
        raise ValueError("the points do not reach beyond the span on both sides of the null")

    # line about the null
    points = {round(value * 1e15): [-beta * value] for value in (-span, 0.0, span)}
    points.update(kept)
    return tuple((key * 1e-15, float(np.mean(values))) for key, values in sorted(points.items()))


def zero_drift_period(starts, positions, corrections, nominal, half_period, skip=1):
    """Reference period at which an injected ring would hold its place,
    from the pulses of one run.

    Between pulses k and k + 1 the ring's crossing moves against the pulse
    by its own drift plus the correction of pulse k, so the ring advances by
    the change of position, plus the time between the pulse starts, less the
    correction. A crossing that slips past the pulse centre moves the
    position by a half period, so each advance is taken within a quarter
    period of `nominal`. The median over the pulses from `skip` on is
    returned, so a locked ring, a ring that slips and a swept reference all
    give the period of zero drift.
    """
    starts = _vector("pulse starts", starts)
    positions = _vector("positions", positions)
    corrections = _vector("corrections", corrections)
    nominal = _positive("nominal", nominal)
    half_period = _positive("half period", half_period)
    if positions.size != corrections.size:
        raise ValueError(f"{positions.size} positions and {corrections.size} corrections")
    if starts.size < positions.size:
        raise ValueError(f"{starts.size} pulse starts for {positions.size} positions")
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number, not {skip}")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("pulse starts are not strictly increasing")
    count = positions.size - 1 - int(skip)
    if count < 1:
        raise ValueError(f"{positions.size} pulses leave no advance after skipping {skip}")

    # advance of the ring over each reference cycle
    later = slice(int(skip) + 1, positions.size)
    earlier = slice(int(skip), positions.size - 1)
    advance = (positions[later] - positions[earlier]) + (starts[later] - starts[earlier]) - corrections[earlier]

    # fold slips by a half period back onto the nominal
    drift = advance - nominal
    drift = (drift + half_period / 2) % half_period - half_period / 2
    return nominal + float(np.median(drift))
