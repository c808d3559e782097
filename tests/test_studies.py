"""Study script tests"""

import importlib.util
import json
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


# the point study's largest count by kind of deck

POINT_STUDY = load("point_study")


@pytest.mark.parametrize("counts", [(120, 3168), (3168, 120)], ids=["larger_last", "larger_first"])
def test_largest_count_is_kept_by_kind(tmp_path, counts):
    record = tmp_path / "time_points.jsonl"
    lines = [{"name": f"nokit/tt/clk2q/slew{k}", "time_points": points, "failed": False} for k, points in enumerate(counts)]
    lines.append({"name": "nokit/tt/pincap/D", "time_points": None, "failed": True})
    record.write_text("".join(json.dumps(line) + "\n" for line in lines))
    found = POINT_STUDY.largest([record])
    print(found)
    assert found == {"clk2q": (3168, f"nokit/tt/clk2q/slew{counts.index(3168)}", str(record))}


@pytest.mark.parametrize("text", ["not json\n", '{"name": "nokit/tt/clk2q/slew5"}\n'], ids=["garbled", "no_count"])
def test_garbled_or_missing_point_record_fails(tmp_path, text):
    record = tmp_path / "time_points.jsonl"
    record.write_text(text)
    with pytest.raises(SystemExit, match="cannot be read"):
        POINT_STUDY.largest([record])
    with pytest.raises(SystemExit, match="no record"):
        POINT_STUDY.largest([tmp_path / "nokit.jsonl"])


@pytest.mark.parametrize("name, found", [
    ("DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/fine/MH_101_load0.72", ("DFFHQNx1_ASAP7_75t_R", "MH_101")),
    ("SDFHx1_ASAP7_75t_R/tt_0p70v_25c/fine/MH_101_SE1_load46.08", ("SDFHx1_ASAP7_75t_R", "MH_101_SE1")),
], ids=["flop", "scan_mode"])
def test_study_jobs_name_their_strike(name, found):
    assert LOAD_STUDY.strike_of(name) == found


@pytest.mark.parametrize("name", ["SDFHx1_ASAP7_75t_R/tt_0p70v_25c/fine/MH_101_SE1",
                                  "SDFHx1_ASAP7_75t_R/tt_0p70v_25c/unseen/MH_101_load46.08",
                                  "SDFHx1_ASAP7_75t_R/fine/MH_101_load46.08"], ids=["no_load", "other_job", "short"])
def test_garbled_study_job_name_fails(name):
    with pytest.raises(ValueError):
        LOAD_STUDY.strike_of(name)
