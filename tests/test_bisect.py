"""Bisection engine tests"""

import pytest

from ocf.bisect import BisectError, Trial, amplitude, ends, offset


class Counted:
    """A synthetic response that records every x it is asked about."""

    def __init__(self, test):
        self.test = test
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        return self.test(x)


def step_at(threshold):
    return Counted(lambda x: x >= threshold)


def assert_consistent(outcome, response):
    assert [t.x for t in outcome.trials] == response.calls


def assert_no_value(outcome):
    assert not outcome.found
    with pytest.raises(BisectError):
        outcome.value


@pytest.mark.parametrize("start", [0.0, 25.0])
@pytest.mark.parametrize("threshold", [-38.0, 0.0, 10.0])
def test_offset_finds_threshold(threshold, start):
    response = step_at(threshold)
    outcome = offset(response, start, 10.0, 0.5, 10, 20)

    assert outcome.status == "found" and outcome.reason == ""
    assert threshold <= outcome.value < threshold + 0.5
    assert outcome.low < threshold
    assert_consistent(outcome, response)


def test_offset_in_seconds_runs_as_in_ps():
    in_ps = offset(step_at(-38.0), 0.0, 10.0, 0.5, 10, 20)
    in_seconds = offset(step_at(-38e-12), 0.0, 10e-12, 0.5e-12, 10, 20)

    assert in_seconds.found
    assert in_seconds.value == pytest.approx(in_ps.value * 1e-12)
    assert [t.high for t in in_seconds.trials] == [t.high for t in in_ps.trials]


@pytest.mark.parametrize("threshold", [1e-6, 10e-3])
def test_amplitude_finds_threshold(threshold):
    response = step_at(threshold)
    outcome = amplitude(response, 100e-6, 0.01, 20, 40, probe_factor=1.02)

    assert outcome.status == "found"
    assert threshold <= outcome.value
    assert (outcome.value - threshold) / outcome.value <= 0.01
    assert outcome.low < threshold
    assert_consistent(outcome, response)


def test_offset_bracket_limit_stepping_down():
    # The third step down lands on -30, which is low only for a threshold above -30.
    inside = offset(step_at(-29.999), 0.0, 10.0, 0.5, 3, 20)
    past = offset(step_at(-30.0), 0.0, 10.0, 0.5, 3, 20)

    assert inside.found
    assert past.status == "open"
    assert (past.low, past.high) == (None, -30.0)
    assert len(past.trials) == 4
    assert "high" in past.reason and "-30" in past.reason and "0" in past.reason
    assert_no_value(past)


def test_offset_bracket_limit_stepping_up():
    inside = offset(step_at(30.0), 0.0, 10.0, 0.5, 3, 20)
    past = offset(step_at(30.001), 0.0, 10.0, 0.5, 3, 20)

    assert inside.found
    assert past.status == "open"
    assert (past.low, past.high) == (30.0, None)
    assert past.reason == "all 4 trials low from 0 to 30"
    assert_no_value(past)


def test_offset_bisect_limit():
    # A bracket of one 10 ps step needs five halvings to come within 0.5 ps (0.3125 ps).
    inside = offset(step_at(3.3), 0.0, 10.0, 0.5, 3, 5)
    past = offset(step_at(3.3), 0.0, 10.0, 0.5, 3, 4)

    assert inside.found
    assert past.status == "unresolved"
    assert (past.low, past.high) == (3.125, 3.75)
    assert past.reason == "threshold between 3.125 and 3.75 after 4 bisection trials"
    assert_no_value(past)


def test_amplitude_bracket_limit_doubling():
    start = 100e-6
    inside = amplitude(step_at(start * 2**3), start, 0.01, 3, 40)
    past = amplitude(step_at(start * 2**3 * (1 + 1e-9)), start, 0.01, 3, 40)

    assert inside.found
    assert past.status == "open"
    assert (past.low, past.high) == (start * 2**3, None)
    assert past.reason == f"all 4 trials low from {start:g} to {start * 2**3:g}"
    assert_no_value(past)


def test_amplitude_bracket_limit_halving():
    # The third halving lands on start/8, which is low only for a threshold above start/8.
    start = 100e-6
    inside = amplitude(step_at(start / 2**3 * (1 + 1e-9)), start, 0.01, 3, 40)
    past = amplitude(step_at(start / 2**3), start, 0.01, 3, 40)

    assert inside.found
    assert past.status == "open"
    assert (past.low, past.high) == (None, start / 2**3)
    assert past.reason == f"all 4 trials high from {start / 2**3:g} to {start:g}"
    assert_no_value(past)


def test_amplitude_bisect_limit():
    # The bisection is geometric: with the threshold on the high end the relative width after k trials
    # is 1 - 2**(-1 / 2**k), so 1 % takes seven.
    start = 100e-6
    inside = amplitude(step_at(2 * start), start, 0.01, 3, 7)
    past = amplitude(step_at(2 * start), start, 0.01, 3, 6)

    assert inside.found
    assert past.status == "unresolved"
    assert past.high == 2 * start
    assert past.low == pytest.approx(2 * start * 2 ** (-1 / 2**6))
    assert f"{past.low:g}" in past.reason and f"{past.high:g}" in past.reason
    assert_no_value(past)


def test_offset_non_monotonic():
    response = Counted(lambda x: 0 <= x <= 5 or x >= 20)
    outcome = offset(response, 0.0, 10.0, 0.5, 3, 20)

    assert outcome.status == "non-monotonic"
    assert (outcome.low, outcome.high) == (10.0, 0.0)
    assert outcome.reason == "high at 0 below low at 10"
    assert_no_value(outcome)
    assert_consistent(outcome, response)


def test_amplitude_non_monotonic():
    response = Counted(lambda x: 100e-6 <= x <= 101e-6 or x >= 200e-6)
    outcome = amplitude(response, 100e-6, 0.01, 3, 40, probe_factor=1.02)

    assert outcome.status == "non-monotonic"
    assert outcome.high == 100e-6
    assert outcome.low == pytest.approx(102e-6)
    assert_no_value(outcome)


def test_amplitude_without_probe_misses_non_monotonic():
    outcome = amplitude(Counted(lambda x: 100e-6 <= x <= 101e-6 or x >= 200e-6),
                        100e-6, 0.01, 3, 40)

    assert outcome.found
    assert outcome.value == 100e-6


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_ends_pick_greatest_low_and_least_high(order):
    trials = [Trial(-20.0, False), Trial(-5.0, False), Trial(5.0, True), Trial(30.0, True)][::order]

    assert ends(trials) == (-5.0, 5.0)
    assert ends([t for t in trials if t.high]) == (None, 5.0)
    assert ends([t for t in trials if not t.high]) == (-5.0, None)


@pytest.mark.parametrize("call", [
    lambda r: offset(r, 0.0, 10.0, 0.0, 3, 5),
    lambda r: offset(r, 0.0, 10.0, -0.5, 3, 5),
    lambda r: offset(r, 0.0, 0.0, 0.5, 3, 5),
    lambda r: offset(r, 0.0, -10.0, 0.5, 3, 5),
    lambda r: offset(r, 0.0, 10.0, 0.5, 0, 5),
    lambda r: offset(r, 0.0, 10.0, 0.5, 3, 0),
    lambda r: amplitude(r, 0.0, 0.01, 3, 5),
    lambda r: amplitude(r, -1e-6, 0.01, 3, 5),
    lambda r: amplitude(r, 1e-6, 0.0, 3, 5),
    lambda r: amplitude(r, 1e-6, 0.01, 0, 5),
    lambda r: amplitude(r, 1e-6, 0.01, 3, 0),
    lambda r: amplitude(r, 1e-6, 0.01, 3, 5, probe_factor=1.0),
], ids=["zero width", "negative width", "zero step", "negative step",
        "offset bracket limit", "offset bisect limit", "zero start", "negative start",
        "amplitude width", "amplitude bracket limit", "amplitude bisect limit", "probe factor"])
def test_bad_arguments(call):
    response = step_at(0.0)
    with pytest.raises(BisectError):
        call(response)
    assert response.calls == []


def test_offset_trial_count():
    response = step_at(3.3)
    outcome = offset(response, 0.0, 10.0, 0.5, 10, 20)

    # count start, one step, five halvings, two probes
    assert len(response.calls) == 1 + 1 + 5 + 2
    assert outcome.trials[-2:] == (Trial(13.4375, True), Trial(-6.875, False))
    assert (outcome.low, outcome.high) == (3.125, 3.4375)


def test_offset_probe_skipped_where_tried():
    response = step_at(15.0)
    outcome = offset(response, 0.0, 10.0, 10.0, 10, 20)

    # count start, two steps, the probe above
    assert outcome.found
    assert response.calls == [0.0, 10.0, 20.0, 30.0]


def test_offset_without_probe():
    response = step_at(3.3)
    outcome = offset(response, 0.0, 10.0, 0.5, 10, 20, probe=False)

    assert outcome.found
    assert len(response.calls) == 1 + 1 + 5


def test_amplitude_bisects_geometrically():
    response = Counted(lambda x: x >= 3.0)
    amplitude(response, 1.0, 0.01, 3, 1)

    assert response.calls[:3] == [1.0, 2.0, 4.0]
    assert response.calls[3] == pytest.approx(8 ** 0.5)


@pytest.mark.parametrize("threshold, found", [(50.0, True), (50.0 * (1 + 1e-9), False)])
def test_amplitude_never_passes_the_ceiling(threshold, found):
    # from 7 the doubling reaches 14, 28 and then stops at the ceiling of 50, never trying 56
    response = Counted(step_at(threshold))
    outcome = amplitude(response, 7.0, 0.01, 12, 40, ceiling=50.0)

    assert max(response.calls) == 50.0
    assert outcome.found is found
    if not found:
        assert response.calls == [7.0, 14.0, 28.0, 50.0]
        assert outcome.status == "open"


def test_amplitude_start_above_the_ceiling_fails():
    with pytest.raises(BisectError, match="ceiling"):
        amplitude(step_at(1.0), 60.0, 0.01, 3, 3, ceiling=50.0)
