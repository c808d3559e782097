"""Study script tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOAD_STUDY = load("load_study")
STRIKE_STUDY = load("strike_study")


# the load study's miss rule: the least charge at the largest load, within one 0.1% step

@pytest.mark.parametrize("values, missed", [
    ({0.72: 1.0000, 23.04: 0.9990, 46.08: 0.9995}, False),
    ({0.72: 1.0000, 23.04: 0.9980, 46.08: 0.9995}, True),
    ({0.72: 0.9980, 23.04: 1.0000, 46.08: 0.9995}, True),
    ({0.72: 0.9986, 46.08: 0.9995}, False),
    ({0.72: 1.0100, 46.08: 1.0000}, False),
    ({0.72: None, 46.08: 1.0000}, True),
    ({0.72: 1.0000}, True),
], ids=["within_a_step", "interior_least", "smallest_least", "just_inside", "falls_with_load", "not_found",
        "no_largest"])
def test_least_charge_must_lie_at_the_largest_load(values, missed):
    problem = LOAD_STUDY.least_problem(values, 46.08, "nokit X 101 at 10 ps")
    print(f"{values}: {problem}")
    assert (problem is not None) is missed
    if missed:
        assert problem.startswith("nokit X 101 at 10 ps: ")


def test_a_miss_names_both_charges_and_loads():
    problem = LOAD_STUDY.least_problem({0.72: 0.93816, 46.08: 0.94006}, 46.08, "nokit SS 101 at 10 ps")
    assert problem == ("nokit SS 101 at 10 ps: least 0.93816 fC at 0.72 fF, 0.94006 fC at the largest load "
                       "46.08 fF")


# the speed study's goals: each CI line at most half today's cost, each unseen point within 0.5%

@pytest.mark.parametrize("old, new, missed", [(100.0, 50.0, False), (100.0, 50.1, True), (50.1, 100.0, True),
                                              (0.0, 10.0, True)],
                         ids=["half", "just_over_half", "dearer", "no_old_time"])
def test_a_line_over_half_of_today_misses(old, new, missed):
    problem = STRIKE_STUDY.line_problem(old, new, "nokit line")
    print(f"{old} s against {new} s: {problem}")
    assert (problem is not None) is missed


@pytest.mark.parametrize("old, new, missed", [(1.0, 1.0049, False), (1.0, 1.0051, True), (1.0049, 1.0, False),
                                              (1.0, 0.9949, True), (None, 1.0, True), (1.0, None, True)],
                         ids=["up_inside", "up_past", "down_inside", "down_past", "no_old", "no_new"])
def test_an_unseen_point_that_moves_past_half_a_percent_misses(old, new, missed):
    problem = STRIKE_STUDY.charge_problem(old, new, "nokit point")
    print(f"{old} fC against {new} fC: {problem}")
    assert (problem is not None) is missed
