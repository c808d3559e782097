"""Clock-gate trial rule"""

from dataclasses import dataclass

import numpy as np

from ocf.measure import MeasureError, crossing, crossings, value_at

LOW_FRACTION = 0.10
EDGE_FRACTION = 0.10
HIGH_FRACTION = 0.10
RULE = (f"clock gate: low within {LOW_FRACTION:g} of VDD when disabled, rise and fall within {EDGE_FRACTION:g} "
        f"of their own generous delays, high within {HIGH_FRACTION:g} of VDD until CLK falls")


@dataclass(frozen=True)
class Verdict:
    passed: bool
    rise_ps: float | None
    fall_ps: float | None
    reason: str


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not np.isfinite(v).all():
        raise MeasureError("waveform holds NaN or infinite samples")
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start:g} and {stop:g}")
    return t[inside], v[inside]


def _off_edge(delay, reference, what):
    """The reason an edge fails against its own generous delay, or an empty string."""
    if reference is None:
        return ""
    if abs(delay - reference) > EDGE_FRACTION * reference:
        return (f"GCLK {what} {delay:.2f} ps is {100 * (delay / reference - 1):+.1f}% off its "
                f"{reference:.2f} ps with generous setup and hold")
    return ""


def judge(t, clock, gclk, *, vdd, clock_pct, out_pct, start, stop, enabled, reference=None, clock_fall_pct=None,
          out_fall_pct=None):
    """Whether a clock-gate trial gave the GCLK it should: none when disabled, else one whole pulse.

    reference is (rise_ps, fall_ps) of the same bench with generous setup and hold, or None for that run.
    The falling edges take the library's fall thresholds where they are given, else the rising ones."""
    # time the measured clock edges, the rise after the quiet start and the fall after it
    clock_level = vdd * clock_pct / 100
    out_level = vdd * out_pct / 100
    clock_fall_level = vdd * (clock_pct if clock_fall_pct is None else clock_fall_pct) / 100
    out_fall_level = vdd * (out_pct if out_fall_pct is None else out_fall_pct) / 100
    clock_rise = crossing(t, clock, clock_level, "rise", after=start, before=stop)
    clock_fall = crossing(t, clock, clock_fall_level, "fall", after=clock_rise, before=stop)

    if not enabled:
        # a disabled gate keeps GCLK low for the whole trial
        _, held = _window(t, gclk, start, stop)
        peak = float(held.max())
        if peak > LOW_FRACTION * vdd:
            return Verdict(False, None, None, f"GCLK leaves its low level by {100 * peak / vdd:.1f}% of VDD")
        return Verdict(True, None, None, "")

    clock_leaves = crossing(t, clock, (1 - HIGH_FRACTION) * vdd, "fall", after=clock_rise, before=stop)

    # time the GCLK pulse
    rises = crossings(t, gclk, out_level, "rise", after=start, before=stop, interpolation="cubic")
    if not len(rises):
        return Verdict(False, None, None, "GCLK never rises")
    gclk_rise = float(rises[0])
    falls = crossings(t, gclk, out_fall_level, "fall", after=gclk_rise, before=stop, interpolation="cubic")
    if not len(falls):
        return Verdict(False, (gclk_rise - clock_rise) * 1e12, None, "GCLK never falls")
    rise = (gclk_rise - clock_rise) * 1e12
    fall = (float(falls[0]) - clock_fall) * 1e12

    # hold the high level from the rise until the clock starts to fall
    floor = (1 - HIGH_FRACTION) * vdd
    if clock_leaves > gclk_rise:
        # the running peak is capped at VDD, so an overshoot that settles back to VDD is no dip
        times, high = _window(t, gclk, gclk_rise, clock_leaves)
        retreat = float(np.max(np.minimum(np.maximum.accumulate(high), vdd) - high))
        if retreat > HIGH_FRACTION * vdd:
            return Verdict(False, rise, fall, f"GCLK dips {100 * retreat / vdd:.1f}% of VDD while high")

        # once within 10% of VDD, GCLK must stay there
        reached = np.flatnonzero(high >= floor)
        if len(reached) and high[reached[0]:].min() < floor:
            low = float(high[reached[0]:].min())
            return Verdict(False, rise, fall, f"GCLK falls to {100 * (1 - low / vdd):.1f}% below VDD while high")
    level = value_at(t, gclk, clock_leaves)
    if level < floor:
        return Verdict(False, rise, fall, f"GCLK is at {level:.3f} V when CLK starts to fall, below its high level")

    # each edge against its own delay with generous setup and hold
    reference_rise, reference_fall = reference if reference is not None else (None, None)
    for delay, expected, what in ((rise, reference_rise, "rise"), (fall, reference_fall, "fall")):
        reason = _off_edge(delay, expected, what)
        if reason:
            return Verdict(False, rise, fall, reason)
    return Verdict(True, rise, fall, "")
