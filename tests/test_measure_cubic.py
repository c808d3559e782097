"""Cubic crossings on sparsely sampled edges"""

import math

import numpy as np
import pytest

from ocf.measure import MeasureError, crossing, crossings, slew

VDD = 0.7
TEN_NINETY_S = 20e-12
EDGE_AT_S = 500e-12


def logistic_edge(step_s, falling=False):
    """A logistic edge whose 10-90% time is exactly 20 ps, sampled every step_s off the edge's centre."""
    tau = TEN_NINETY_S / (2 * math.log(9))
    t = np.arange(0, 1e-9, step_s) + 0.37e-12
    v = VDD / (1 + np.exp(-(t - EDGE_AT_S) / tau))
    return t, (VDD - v if falling else v)


@pytest.mark.parametrize("step_ps, bound", [(1, 1e-5), (2, 1e-4), (5, 2e-3)])
@pytest.mark.parametrize("falling", [False, True])
def test_ten_ninety_of_a_sampled_edge(step_ps, bound, falling):
    t, v = logistic_edge(step_ps * 1e-12, falling)
    edge = "fall" if falling else "rise"
    cubic = slew(t, v, 0.1 * VDD, 0.9 * VDD, edge, interpolation="cubic")
    linear = slew(t, v, 0.1 * VDD, 0.9 * VDD, edge)
    print(f"{step_ps} ps {edge}: cubic {cubic * 1e12:.5f} ps, linear {linear * 1e12:.5f} ps")
    assert cubic == pytest.approx(TEN_NINETY_S, rel=bound)
    # linear interpolation reads the edge long by 0.2% at 1 ps and 1.5% at 5 ps
    assert abs(linear / TEN_NINETY_S - 1) > 10 * abs(cubic / TEN_NINETY_S - 1)


@pytest.mark.parametrize("step_ps", [1, 2, 5])
def test_midpoint_of_a_sampled_edge(step_ps):
    t, v = logistic_edge(step_ps * 1e-12)
    assert crossing(t, v, VDD / 2, "rise", interpolation="cubic") == pytest.approx(EDGE_AT_S, abs=1e-14)


def cubic_wave(t):
    # rises through 0.5 at t = 1, falls back through it at t = 2 + sqrt(2)
    return 0.5 + (t - 1) * (t - 2 - math.sqrt(2)) * (t + 3) / -10


def test_exact_on_a_cubic_with_uneven_samples():
    t = np.array([-2.0, -0.6, 0.2, 0.9, 1.35, 2.2, 3.1, 3.3, 3.9, 4.4, 5.0])
    v = cubic_wave(t)
    assert crossing(t, v, 0.5, "rise", interpolation="cubic") == pytest.approx(1.0, abs=1e-12)
    assert crossing(t, v, 0.5, "fall", interpolation="cubic") == pytest.approx(2 + math.sqrt(2), abs=1e-12)


@pytest.mark.parametrize("samples, edge", [
    ([0.8, 1.1, 1.4, 1.7], "rise"),
    ([0.8, 1.1, 1.4, 1.7, 2.5], "rise"),
    ([1.7, 2.5, 3.2, 3.6], "fall"),
    ([1.1, 1.7, 2.5, 3.2, 3.6], "fall"),
])
def test_crossing_in_the_first_and_last_sample_interval(samples, edge):
    t = np.array(samples)
    v = cubic_wave(t)
    expected = 1.0 if edge == "rise" else 2 + math.sqrt(2)
    found = crossings(t, v, 0.5, edge, interpolation="cubic")
    print(f"samples {t[0]:g} to {t[-1]:g}: {edge} at {found}")
    assert found == pytest.approx([expected], abs=1e-12)


def test_level_on_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
    assert crossing(t, v, 0.5, "rise", interpolation="cubic") == pytest.approx(2.0, abs=1e-12)


def test_missing_or_garbled_waveform_fails():
    t, v = logistic_edge(5e-12)
    with pytest.raises(MeasureError, match="4 samples"):
        crossing(t[98:101], v[98:101], VDD / 2, "rise", interpolation="cubic")
    with pytest.raises(MeasureError, match="at least 2"):
        crossing(np.array([]), np.array([]), VDD / 2, "rise", interpolation="cubic")
    with pytest.raises(MeasureError, match="NaN"):
        crossing(t, np.where(t > 600e-12, np.nan, v), VDD / 2, "rise", interpolation="cubic")
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossing(t[::-1], v, VDD / 2, "rise", interpolation="cubic")
    with pytest.raises(MeasureError, match="lengths differ"):
        crossing(t, v[:-1], VDD / 2, "rise", interpolation="cubic")
    with pytest.raises(MeasureError, match="interpolation must be"):
        crossing(t, v, VDD / 2, "rise", interpolation="spline")
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(t, v, 1.2 * VDD, "rise", interpolation="cubic")
