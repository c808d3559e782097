"""Waveform measurements"""

import math

import numpy as np

EDGES = ("rise", "fall")
INTERPOLATIONS = ("linear", "cubic")
ROOT_HALVINGS = 60


class MeasureError(Exception):
    pass


def crossings(t, v, level, edge, after=None, before=None, interpolation="linear"):
    """Times where v crosses level on edge, interpolated, inside [after, before]."""
    t, v = _waveform(t, v)
    after, before = _window(after, before)
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if interpolation not in INTERPOLATIONS:
        raise MeasureError(f"interpolation must be one of {', '.join(INTERPOLATIONS)}, not {interpolation!r}")

    # find the segments that change side, a sample on the level counts as above
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate inside each segment
    if interpolation == "cubic":
        times = _cubic_crossings(t, v, index, level, edge)
    else:
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        times = t[index] + fraction * (t[index + 1] - t[index])
    return times[(times >= after) & (times <= before)]


def _cubic_crossings(t, v, index, level, edge):
    """Crossing inside each segment of the cubic through the four samples around it."""
    if len(t) < 4:
        raise MeasureError(f"cubic interpolation needs 4 samples, the waveform has {len(t)}")

    # take samples k-1 to k+2, moved inward at either end of the waveform
    first = np.clip(index - 1, 0, len(t) - 4)
    nodes = t[first[:, None] + np.arange(4)]
    values = v[first[:, None] + np.arange(4)]

    # halve the segment; the cubic passes through both of its samples, which lie on either side of the level
    sense = 1.0 if edge == "rise" else -1.0
    low = t[index].copy()
    high = t[index + 1].copy()
    for _ in range(ROOT_HALVINGS):
        middle = (low + high) / 2
        short = sense * (_lagrange(nodes, values, middle) - level) < 0
        low = np.where(short, middle, low)
        high = np.where(short, high, middle)
    return (low + high) / 2


def _lagrange(nodes, values, x):
    total = np.zeros_like(x)
    for j in range(nodes.shape[1]):
        term = values[:, j].copy()
        for m in range(nodes.shape[1]):
            if m != j:
                term *= (x - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        total += term
    return total


def crossing(t, v, level, edge, after=None, before=None, occurrence=1, interpolation="linear"):
    """Time of the occurrence-th crossing of level on edge inside [after, before]."""
    if isinstance(occurrence, bool) or not isinstance(occurrence, (int, np.integer)) or occurrence < 1:
        raise MeasureError(f"occurrence must be a whole number from 1, not {occurrence!r}")
    times = crossings(t, v, level, edge, after, before, interpolation)
    if len(times) < occurrence:
        raise MeasureError(
            f"no {edge} crossing {occurrence} of {level:g} in {_describe(after, before)} "
            f"({len(times)} found)"
        )
    return float(times[occurrence - 1])


def slew(t, v, low, high, edge, after=None, before=None, interpolation="linear"):
    """Transition time between the low and high levels on one edge."""
    if not low < high:
        raise MeasureError(f"slew levels must have low < high, not {low:g} and {high:g}")
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    first, second = (low, high) if edge == "rise" else (high, low)
    start = crossing(t, v, first, edge, after, before, interpolation=interpolation)
    end = crossing(t, v, second, edge, start, before, interpolation=interpolation)
    return end - start


def integrate(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], the ends interpolated."""
    t, y = _waveform(t, y)
    if not t1 > t0:
        raise MeasureError(f"integral window must have t1 > t0, not {t0:g} to {t1:g}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"integral window {t0:g} to {t1:g} is outside the data ({t[0]:g} to {t[-1]:g})")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def value_at(t, v, at):
    """v at time at, interpolated."""
    t, v = _waveform(t, v)
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:g} is outside the data ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(at, t, v))


def settled(t, v, target, tolerance, at):
    """Whether v at time at lies within tolerance of target."""
    return abs(value_at(t, v, at) - target) <= tolerance


def _waveform(t, v):
    t = np.asarray(t)
    v = np.asarray(v)
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise MeasureError("waveform is complex, take its real part or magnitude first")
    t = t.astype(np.float64)
    v = v.astype(np.float64)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"waveform must be one-dimensional, not {t.shape} and {v.shape}")
    if len(t) != len(v):
        raise MeasureError(f"time and value lengths differ ({len(t)} and {len(v)})")
    if len(t) < 2:
        raise MeasureError(f"waveform has {len(t)} samples, at least 2 are needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("waveform holds NaN or infinite samples")
    if not (np.diff(t) > 0).all():
        raise MeasureError("time is not strictly increasing")
    return t, v


def _window(after, before):
    after = -math.inf if after is None else after
    before = math.inf if before is None else before
    if math.isnan(after) or math.isnan(before):
        raise MeasureError("window bound is NaN")
    if after > before:
        raise MeasureError(f"window is empty, after {after:g} is later than before {before:g}")
    return after, before


def _describe(after, before):
    low = "start" if after is None else f"{after:g}"
    high = "end" if before is None else f"{before:g}"
    return f"[{low}, {high}]"
