"""Margins read off DC curves: butterfly squares, N-curve crossings and write trips. Volts and amperes."""

import numpy as np

DEAD_BAND = 1e-4


class CurveError(ValueError):
    """Curves from which a margin cannot be read."""


def _checked(sweep, value, name):
    sweep, value = np.asarray(sweep, float), np.asarray(value, float)
    if sweep.ndim != 1 or sweep.shape != value.shape or sweep.size < 3:
        raise CurveError(f"{name}: a curve needs at least three points of equal length")
    if not (np.isfinite(sweep).all() and np.isfinite(value).all()):
        raise CurveError(f"{name}: the curve holds a value that is not finite")
    return sweep, value


def _diagonal(sweep, value, name, sense):
    """Position along x - y of each point; it must rise (sense +1) or fall (-1) strictly."""
    position = sweep - value if sense > 0 else value - sweep
    if not np.all(np.diff(position) * sense > 0):
        raise CurveError(f"{name} is not a transfer curve: it rises faster than it is swept")
    return position


def _gaps(q_forced, qb_of_q, qb_forced, q_of_qb):
    """The diagonal c, where it meets the qb-curve, the gap in x to the q-curve, and the two lobes."""
    x_a, y_a = _checked(q_forced, qb_of_q, "the curve of qb against q")
    y_b, x_b = _checked(qb_forced, q_of_qb, "the curve of q against qb")
    c_a = _diagonal(x_a, y_a, "the curve of qb against q", +1)
    c_b = _diagonal(y_b, x_b, "the curve of q against qb", -1)
    c_b, x_b = c_b[::-1], x_b[::-1]

    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if high <= low:
        raise CurveError("the transfer curves never cross: they share no diagonal")
    c = np.union1d(c_a, c_b)
    c = c[(c >= low) & (c <= high)]
    x_on_a = np.interp(c, c_a, x_a)
    gap = np.interp(c, c_b, x_b) - x_on_a

    sense = np.where(gap > DEAD_BAND, 1, np.where(gap < -DEAD_BAND, -1, 0))
    runs = []
    for index, sign in enumerate(sense):
        if runs and runs[-1][0] == sign:
            runs[-1][2] = index + 1
        else:
            runs.append([sign, index, index + 1])
    signed = [run for run in runs if run[0] != 0]
    if not signed:
        raise CurveError("the transfer curves lie on each other: there is no lobe")
    if len(runs) == 1:
        raise CurveError("the transfer curves never cross")

    # beyond each stable point the curves part again, so only the lobes on either side of the
    # metastable point count, where x - y rises from the q-low lobe into the q-high one
    rises = [index for index in range(len(signed) - 1) if signed[index][0] < 0 < signed[index + 1][0]]
    if not rises:
        raise CurveError("one lobe of the butterfly is closed: the cell has one stable state")
    if len(rises) > 1:
        raise CurveError(f"the transfer curves cross {len(rises)} times from the low lobe to the high one: not a butterfly")
    low_lobe, high_lobe = signed[rises[0]], signed[rises[0] + 1]
    if low_lobe[1] == 0 or high_lobe[2] == len(gap):
        raise CurveError("a lobe runs to the end of the sweep: the curves do not reach a stable point")
    return c, x_on_a, gap, slice(*high_lobe[1:]), slice(*low_lobe[1:])


def lobes(q_forced, qb_of_q, qb_forced, q_of_qb):
    """Sides of the largest squares in the two lobes of a butterfly, as (lobe with q high, lobe with q low).

    One curve is qb against a forced q, the other q against a forced qb. In the (q, qb) plane a
    square's diagonal runs along x - y = c with one corner on each curve, so its side is the
    distance in x between the curves on that line; the curves are taken as piecewise linear.
    """
    _, _, gap, high, low = _gaps(q_forced, qb_of_q, qb_forced, q_of_qb)
    return float(gap[high].max()), float(-gap[low].min())


def squares(q_forced, qb_of_q, qb_forced, q_of_qb):
    """The same squares as (q, qb, side) of their lower left corners, for plots."""
    c, x_on_a, gap, high, low = _gaps(q_forced, qb_of_q, qb_forced, q_of_qb)
    top = high.start + int(np.argmax(gap[high]))
    bottom = low.start + int(np.argmin(gap[low]))
    left = x_on_a[bottom] + gap[bottom]
    return [(float(x_on_a[top]), float(x_on_a[top] - c[top]), float(gap[top])),
            (float(left), float(left - c[bottom]), float(-gap[bottom]))]


def snm(q_forced, qb_of_q, qb_forced, q_of_qb):
    """The smaller lobe."""
    return min(lobes(q_forced, qb_of_q, qb_forced, q_of_qb))


def crossings(sweep, current):
    """Zero crossings of an N-curve in the order swept: between two points, or in the middle of a run of zeros."""
    sweep, current = _checked(sweep, current, "N-curve")
    sense = np.where(current > 0, 1, np.where(current < 0, -1, 0))
    points = []
    previous = None
    for index, sign in enumerate(sense):
        if sign == 0:
            continue
        if previous is not None and sign != sense[previous]:
            a, b = previous, index
            if b > a + 1:
                points.append(float(sweep[a + 1] + sweep[b - 1]) / 2)
            else:
                points.append(float(sweep[a] - current[a] * (sweep[b] - sweep[a]) / (current[b] - current[a])))
        previous = index
    return points


def n_curve(sweep, current):
    """(SVNM, SINM) of an N-curve: the current sourced into the swept node, which starts at its low state.

    SVNM is the distance from the stable crossing to the metastable one, SINM the largest current
    between them.
    """
    sweep, current = _checked(sweep, current, "N-curve")
    if not np.all(np.diff(sweep) > 0):
        raise CurveError("N-curve: the node must be swept upwards")
    points = crossings(sweep, current)
    if len(points) < 2 or current[0] >= 0:
        raise CurveError("the N-curve does not cross zero downwards and then upwards: no stable and metastable point")
    stable, metastable = points[0], points[1]
    inside = (sweep >= stable) & (sweep <= metastable)
    peak = current[inside].max() if inside.any() else 0.0
    if peak <= 0:
        raise CurveError("the N-curve has no positive current between its first two crossings")
    return metastable - stable, float(peak)


def first_flip(sweep, high, low, what):
    """The swept value at the first point where the node that started high lies below the other one."""
    sweep, high = _checked(sweep, high, what)
    _, low = _checked(sweep, low, what)
    flipped = high < low
    if flipped[0]:
        raise CurveError(f"{what}: the cell does not hold its state at the start of the sweep")
    if not flipped.any():
        raise CurveError(f"{what}: the sweep does not bracket the trip")
    index = int(np.argmax(flipped))
    if not flipped[index:].all():
        raise CurveError(f"{what}: the cell flips back within the sweep")
    return float(sweep[index])
