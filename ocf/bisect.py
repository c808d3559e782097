"""Bisection engine"""

import math
from dataclasses import dataclass


class BisectError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    x: float
    high: bool


@dataclass(frozen=True)
class Outcome:
    status: str
    low: float | None
    high: float | None
    trials: tuple
    reason: str

    @property
    def found(self):
        return self.status == "found"

    @property
    def value(self):
        if not self.found:
            raise BisectError(f"no threshold ({self.status}): {self.reason}")
        return self.high


def ends(trials):
    """Greatest x of the low trials and least x of the high trials, None for an empty side."""
    lows = [t.x for t in trials if not t.high]
    highs = [t.x for t in trials if t.high]
    return max(lows, default=None), min(highs, default=None)


def _check(width, bracket_limit, bisect_limit):
    if width <= 0:
        raise BisectError(f"width must be positive, not {width}")
    if bracket_limit < 1 or bisect_limit < 1:
        raise BisectError(f"limits must be at least 1, not {bracket_limit} and {bisect_limit}")


def _run(response, x, trials):
    trials.append(Trial(x, bool(response(x))))
    return trials[-1].high


def _bracket(response, trials, start, below, above, limit):
    """Step away from start until the response flips, True when it did; a step that stays put ends the bracket."""
    first = _run(response, start, trials)
    for k in range(1, limit + 1):
        x = below(k) if first else above(k)
        if x == trials[-1].x:
            return False
        if _run(response, x, trials) != first:
            return True
    return False


def _bisect(response, trials, midpoint, wide, limit):
    """Halve the bracket until it is narrow enough, True when it is."""
    for _ in range(limit):
        low, high = ends(trials)
        if not wide(low, high):
            return True
        _run(response, midpoint(low, high), trials)
    return not wide(*ends(trials))


def _probe(response, trials, x, scale):
    # The absolute tolerance follows the step, so an offset axis in seconds skips
    # the same probes as one in ps.
    if not any(math.isclose(t.x, x, rel_tol=1e-12, abs_tol=1e-12 * scale) for t in trials):
        _run(response, x, trials)


def _conclude(trials, status, reason):
    low, high = ends(trials)
    if low is not None and high is not None and high < low:
        status, reason = "non-monotonic", f"high at {high:g} below low at {low:g}"
    return Outcome(status, low, high, tuple(trials), reason)


def _open_reason(trials):
    xs = [t.x for t in trials]
    side = "high" if trials[0].high else "low"
    return f"all {len(trials)} trials {side} from {min(xs):g} to {max(xs):g}"


def _unresolved_reason(trials, limit):
    low, high = ends(trials)
    return f"threshold between {low:g} and {high:g} after {limit} bisection trials"


def offset(response, start, step, width, bracket_limit, bisect_limit, probe=True):
    _check(width, bracket_limit, bisect_limit)
    if step <= 0:
        raise BisectError(f"step must be positive, not {step}")
    trials = []

    # bracket the threshold
    if not _bracket(response, trials, start,
                    lambda k: start - k * step, lambda k: start + k * step, bracket_limit):
        return _conclude(trials, "open", _open_reason(trials))

    # bisect to the width
    resolved = _bisect(response, trials, lambda low, high: (low + high) / 2,
                       lambda low, high: high - low > width, bisect_limit)
    reason = "" if resolved else _unresolved_reason(trials, bisect_limit)

    # probe past both ends
    if probe:
        low, high = ends(trials)
        _probe(response, trials, high + step, step)
        _probe(response, trials, low - step, step)

    return _conclude(trials, "found" if resolved else "unresolved", reason)


def amplitude(response, start, width, bracket_limit, bisect_limit, probe_factor=None, ceiling=None):
    """Threshold on a positive axis: bracket by halving or doubling (never past ceiling), then geometric bisection
    to a relative width."""
    _check(width, bracket_limit, bisect_limit)
    if start <= 0:
        raise BisectError(f"start must be positive, not {start}")
    if probe_factor is not None and probe_factor <= 1:
        raise BisectError(f"probe factor must exceed 1, not {probe_factor}")
    if ceiling is not None and start > ceiling:
        raise BisectError(f"start {start:g} lies above the ceiling {ceiling:g}")
    top = math.inf if ceiling is None else ceiling
    trials = []

    # bracket by halving or doubling
    if not _bracket(response, trials, start,
                    lambda k: start / 2**k, lambda k: min(start * 2**k, top), bracket_limit):
        return _conclude(trials, "open", _open_reason(trials))

    # bisect to the relative width
    resolved = _bisect(response, trials, lambda low, high: math.sqrt(low * high),
                       lambda low, high: (high - low) / high > width, bisect_limit)
    reason = "" if resolved else _unresolved_reason(trials, bisect_limit)

    # probe past both ends
    if probe_factor is not None:
        low, high = ends(trials)
        _probe(response, trials, high * probe_factor, 0)
        _probe(response, trials, low / probe_factor, 0)

    return _conclude(trials, "found" if resolved else "unresolved", reason)
