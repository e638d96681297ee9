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

