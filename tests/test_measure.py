"""Crossing, slew and integral on synthetic waveforms"""

import numpy as np
import pytest

from ocf.measure import MeasureError, crossing, crossings, integrate, settled, slew, value_at


def uneven_times(start, stop, count, seed=7):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(start, stop, count - 2))
    return np.concatenate(([start], inner, [stop]))


def piecewise(t, corners):
    """Piecewise-linear waveform sampled at t and at its own corners."""
    times, values = zip(*corners)
    t = np.union1d(t, times)
    return t, np.interp(t, times, values)


# trapezoid pulses, 50% at 3 and 10.5, then at 21 and 30.5
PULSES = [(0, 0), (2, 0), (4, 1), (10, 1), (11, 0), (20, 0), (22, 1), (30, 1), (31, 0), (40, 0)]


def test_ramp_crossing_is_exact():
    t = uneven_times(0.0, 10e-12, 57)
    v = 0.07 * t / 1e-12
    assert crossing(t, v, 0.35, "rise") == pytest.approx(5e-12, rel=1e-12)
    assert crossing(t, 0.7 - v, 0.35, "fall") == pytest.approx(5e-12, rel=1e-12)


def test_rise_and_fall_are_told_apart():
    t, v = piecewise(uneven_times(0, 40, 200), PULSES)
    assert crossing(t, v, 0.5, "rise") == pytest.approx(3.0)
    assert crossing(t, v, 0.5, "fall") == pytest.approx(10.5)
    assert crossing(t, v, 0.25, "rise") == pytest.approx(2.5)
    assert crossing(t, v, 0.25, "fall") == pytest.approx(10.75)


def test_occurrence_and_window():
    t, v = piecewise(uneven_times(0, 40, 200), PULSES)
    assert crossing(t, v, 0.5, "rise", occurrence=2) == pytest.approx(21.0)
    assert crossing(t, v, 0.5, "fall", occurrence=2) == pytest.approx(30.5)
    assert crossing(t, v, 0.5, "rise", after=5) == pytest.approx(21.0)
    assert crossing(t, v, 0.5, "fall", after=5, before=20) == pytest.approx(10.5)
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [3.0, 21.0])
    with pytest.raises(MeasureError, match="2 found"):
        crossing(t, v, 0.5, "rise", occurrence=3)
    with pytest.raises(MeasureError, match="occurrence"):
        crossing(t, v, 0.5, "rise", occurrence=0)


def test_window_edges():
    t, v = piecewise(uneven_times(0, 40, 200), PULSES)
    exact = crossing(t, v, 0.5, "rise")

    # include a crossing on the bound, exclude one just past it
    assert crossing(t, v, 0.5, "rise", after=exact) == exact
    assert crossing(t, v, 0.5, "rise", before=exact) == exact
    assert crossing(t, v, 0.5, "rise", after=exact * (1 + 1e-12)) == pytest.approx(21.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(t, v, 0.5, "rise", before=exact * (1 - 1e-12))
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(t, v, 0.5, "fall", after=2, before=10.5 - 1e-9)


def test_level_on_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossing(t, v, 0.5, "rise") == 1.0
    assert crossing(t, v, 0.5, "fall") == 3.0


def test_crossing_errors():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(t, t, 2.0, "rise")
    with pytest.raises(MeasureError, match="edge must be"):
        crossing(t, t, 0.5, "up")
    with pytest.raises(MeasureError, match="lengths differ"):
        crossing(t, t[:-1], 0.5, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        crossing(t, np.where(t > 0.7, np.nan, t), 0.5, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        crossing(np.where(t > 0.7, np.nan, t), t, 0.5, "rise")
    with pytest.raises(MeasureError, match="samples"):
        crossing([], [], 0.5, "rise")
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossing(t[::-1], t, 0.5, "rise")
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossing(np.repeat(t, 2), np.repeat(t, 2), 0.5, "rise")
    with pytest.raises(MeasureError, match="window is empty"):
        crossing(t, t, 0.5, "rise", after=0.8, before=0.2)


def test_slew_of_a_ramp():
    # ramp 0 to 0.7 V over 25 ps from 100 ps, so 10-90% takes exactly 20 ps
    corners = [(0, 0), (100e-12, 0), (125e-12, 0.7), (300e-12, 0.7), (325e-12, 0), (400e-12, 0)]
    t, v = piecewise(uneven_times(0, 400e-12, 301), corners)
    assert slew(t, v, 0.07, 0.63, "rise") == pytest.approx(20e-12, rel=1e-9)
    assert slew(t, v, 0.07, 0.63, "fall") == pytest.approx(20e-12, rel=1e-9)
    assert slew(t, v, 0.07, 0.63, "fall", after=200e-12) == pytest.approx(20e-12, rel=1e-9)


def test_slew_errors():
    t, v = piecewise(uneven_times(0, 40, 200), PULSES)
    with pytest.raises(MeasureError, match="low < high"):
        slew(t, v, 0.9, 0.1, "rise")
    with pytest.raises(MeasureError, match="edge must be"):
        slew(t, v, 0.1, 0.9, "either")
    with pytest.raises(MeasureError, match="no rise crossing"):
        slew(t, v, 0.1, 0.9, "rise", after=23, before=35)
    with pytest.raises(MeasureError, match="no fall crossing"):
        slew(t, v, 0.1, 0.9, "fall", before=10.5)


def test_integrate_linear_is_exact():
    t = np.arange(0.0, 11.0)
    y = 2 * t + 1
    t0, t1 = 0.37, 4.81
    assert integrate(t, y, t0, t1) == pytest.approx((t1**2 + t1) - (t0**2 + t0), rel=1e-12)
    assert integrate(t, y, 2.2, 2.7) == pytest.approx((2.7**2 + 2.7) - (2.2**2 + 2.2), rel=1e-12)


def test_integrate_sine_against_closed_form():
    t = uneven_times(0.0, np.pi, 4001)
    t0, t1 = 0.123, 2.987
    exact = np.cos(t0) - np.cos(t1)
    assert integrate(t, np.sin(t), t0, t1) == pytest.approx(exact, rel=1e-5)


def test_integrate_errors():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside the data"):
        integrate(t, t, -0.1, 0.5)
    with pytest.raises(MeasureError, match="outside the data"):
        integrate(t, t, 0.5, 1.1)
    with pytest.raises(MeasureError, match="t1 > t0"):
        integrate(t, t, 0.5, 0.5)
    with pytest.raises(MeasureError, match="NaN"):
        integrate(t, np.full(11, np.nan), 0.1, 0.5)


def test_settled():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.6, 0.7])
    assert value_at(t, v, 1.5) == pytest.approx(0.65)
    assert settled(t, v, 0.7, 0.07, at=1.5)
    assert not settled(t, v, 0.7, 0.07, at=0.5)
    with pytest.raises(MeasureError, match="outside the data"):
        settled(t, v, 0.7, 0.07, at=3.0)
