"""Critical-charge search, fit and check tests"""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pytest

from ocf import kit, pool, qcrit, specs, strike

ROOT = Path(__file__).resolve().parents[1]
CELLS = specs.read_cells(ROOT / "cells.toml")
SPEC = specs.read_strikes(ROOT / "strikes" / "default.toml", CELLS)
DFFH = next(cell for cell in CELLS if cell.name == "DFFHQNx1_ASAP7_75t_R")
CELL = SimpleNamespace(name="DFFHQNx1_ASAP7_75t_R")
CORNER = specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
GRID = (10.0, 20.0, 30.0, 40.0, 60.0)
CHARGES = (1.0, 1.3, 1.5, 1.8, 2.4)


class Striker:
    """Upsets at or above a threshold (one per fall constant where a dict), with the outcome turned over inside
    the given charge windows, recording every strike."""

    def __init__(self, threshold_fc, turned=()):
        self.threshold = threshold_fc
        self.turned = turned
        self.calls = []

    def upsets(self, charge_fc, tau_fall_ps):
        self.calls.append((charge_fc, tau_fall_ps))
        threshold = self.threshold[tau_fall_ps] if isinstance(self.threshold, dict) else self.threshold
        upset = charge_fc >= threshold
        return upset != any(low <= charge_fc <= high for low, high in self.turned)

    @property
    def charges(self):
        return [charge for charge, _ in self.calls]


# search

def test_search_finds_the_threshold_within_one_percent():
    striker = Striker(3.7)
    point = qcrit.search(striker, 20.0, qcrit.start_fc(40, 2, 20))
    print(point, f"after {len(striker.calls)} strikes")
    assert point["status"] == "found" and point["reason"] == ""
    assert 3.7 <= point["qcrit_fc"] <= 3.7 * 1.01 and point["qcrit_fc"] == point["high_fc"]
    assert point["low_fc"] < 3.7 and (point["high_fc"] - point["low_fc"]) / point["high_fc"] <= qcrit.WIDTH
    assert {tau for _, tau in striker.calls} == {20.0}


def test_search_out_of_reach_stops_at_the_charge_limit():
    striker = Striker(80.0)
    point = qcrit.search(striker, 10.0, qcrit.start_fc(40, 2, 10))
    print(point, striker.charges)
    assert point["status"] == "out of reach" and point["qcrit_fc"] is None
    assert point["low_fc"] == 50.0 and point["reason"] == "no upset up to 50 fC"
    assert max(striker.charges) == 50.0



def test_out_of_reach_means_no_upset_at_the_charge_limit():
    striker = Striker(80.0)
    point = qcrit.search(striker, 10.0, qcrit.start_fc(0.001, 2, 10))
    print(point, f"highest strike {max(striker.charges):.4g} fC")
    assert point["status"] != "out of reach" or max(striker.charges) == 50.0


def test_search_near_the_limit_never_strikes_above_it():
    # 4 times a 20 fC result lies past the limit, so that strike is left out
    striker = Striker(20.0)
    point = qcrit.search(striker, 10.0, qcrit.start_fc(40, 2, 10))
    assert point["status"] == "found" and max(striker.charges) <= 50.0
    assert any(math.isclose(charge, 2 * point["qcrit_fc"]) for charge in striker.charges)


# With a start of 1 fC and a threshold of 2**a fC, the bracket is [1, 2] and seven geometric bisections leave
# it 2**(1/128) wide. Just above a = 0.5 the last bisection trials upset, so a trial 0.54% above the result
# gives the 1.02 strike; just below a = 0.75 they do not, and the nearest upset above the result is 19% away.
JUST_ABOVE = 2 ** 0.501
JUST_BELOW = 2 ** 0.749


@pytest.mark.parametrize("factor", [0.5, 2.0, 4.0])
def test_search_reports_a_non_monotonic_cell(factor):
    result = 2 ** (0.5 + 1 / 128)
    striker = Striker(JUST_ABOVE, turned=[(0.97 * factor * result, 1.03 * factor * result)])
    point = qcrit.search(striker, 10.0, 1.0)
    print(point)
    assert point["status"] == "non-monotonic" and point["qcrit_fc"] is None
    assert f"({factor:g} times {result:.4g} fC)" in point["reason"]
    assert ("does not upset" if factor > 1 else "upsets") in point["reason"]


def test_search_skips_the_near_strikes_that_its_trials_give():
    striker = Striker(JUST_ABOVE)
    point = qcrit.search(striker, 10.0, 1.0)
    result = point["qcrit_fc"]
    assert result == pytest.approx(2 ** (0.5 + 1 / 128), rel=1e-12)
    # bracket 2, bisection 7, then 0.5, 2 and 4 times
    assert len(striker.calls) == 12
    assert [charge / result for charge in striker.charges[-3:]] == pytest.approx([0.5, 2.0, 4.0])


def test_search_strikes_above_the_result_when_no_trial_gives_it():
    striker = Striker(JUST_BELOW)
    point = qcrit.search(striker, 10.0, 1.0)
    result = point["qcrit_fc"]
    assert result == pytest.approx(2 ** 0.75, rel=1e-12)
    assert len(striker.calls) == 13
    assert [charge / result for charge in striker.charges[-4:]] == pytest.approx([0.5, 1.02, 2.0, 4.0])


# the written model

@pytest.mark.parametrize("tau_fall, value", [
    (10.0, 1.0), (20.0, 1.3), (40.0, 1.8), (60.0, 2.4), (15.0, 1.15), (25.0, 1.4), (50.0, 2.1), (59.0, 2.37)],
    ids=["first", "on_grid", "last_but_one", "last", "first_interval", "between", "last_interval", "near_end"])
def test_model_value_reads_piecewise_linear(tau_fall, value):
    assert qcrit.model_value(GRID, CHARGES, tau_fall) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("tau_fall", [9.99, 60.01, 0.0, 100.0])
def test_model_value_is_never_extrapolated(tau_fall):
    with pytest.raises(ValueError, match="lies outside the model's 10 to 60 ps"):
        qcrit.model_value(GRID, CHARGES, tau_fall)


def test_model_value_needs_a_charge_for_each_fall_constant():
    with pytest.raises(ValueError, match="two or more fall constants"):
        qcrit.model_value(GRID, CHARGES[:-1], 20.0)
    with pytest.raises(ValueError, match="two or more fall constants"):
        qcrit.model_value(GRID[:1], CHARGES[:1], 10.0)


def point(tau_fall, low, high):
    return {"tau_fall_ps": tau_fall, "low_fc": low, "high_fc": high, "qcrit_fc": high}


def test_rise_is_claimed_only_where_every_bracket_clears_the_one_before():
    rising = [point(10, 1.00, 1.01), point(20, 1.10, 1.11), point(30, 1.20, 1.21)]
    assert qcrit.rises(rising)
    assert not qcrit.rises(list(reversed(rising)))
    assert not qcrit.rises(rising[:1])
    assert not qcrit.rises(rising[:2] + [point(30, 1.105, 1.21)])
    assert qcrit.rises([point(10, 1.00, 1.01), point(20, 1.0101, 1.02)])


def test_reported_rise_with_overlapping_brackets_is_not_claimed():
    # 1.5% between the reported values, yet the lower end at 20 ps lies under the upper end at 10 ps
    assert not qcrit.rises([point(10, 1.000, 1.010), point(20, 1.005, 1.01515)])
    assert not qcrit.rises([point(10, 1.005, 1.01515), point(20, 1.000, 1.010)])


@pytest.mark.parametrize("full, half, passed", [(10.0, 10.17, True), (10.0, 9.83, True), (10.0, 10.19, False),
                                                (10.0, 9.81, False)],
                         ids=["up_1.7", "down_1.7", "up_1.9", "down_1.9"])
def test_timestep_verdict_adds_the_margin(full, half, passed):
    move, verdict = qcrit.timestep_verdict(full, half, {"run": 120, "pulse": 60}, {"run": 150, "pulse": 110})
    assert move == pytest.approx(abs(half - full) / full, rel=1e-9)
    assert verdict is passed


@pytest.mark.parametrize("full_points, half_points, passed", [
    ({"run": 122, "pulse": 66}, {"run": 150, "pulse": 130}, True),
    ({"run": 122, "pulse": 66}, {"run": 122, "pulse": 130}, False),
    ({"run": 122, "pulse": 66}, {"run": 150, "pulse": 66}, False),
    ({"run": 150, "pulse": 130}, {"run": 122, "pulse": 66}, False),
    (None, {"run": 150, "pulse": 130}, False),
    ({"run": 122, "pulse": 66}, None, False),
    ({"run": 122}, {"run": 150, "pulse": 130}, False)],
    ids=["more_of_both", "same_run", "same_pulse", "fewer", "no_full", "no_half", "no_pulse_count"])
def test_timestep_needs_more_time_points_at_half_the_step(full_points, half_points, passed):
    # a halved run that takes no more time points than the full one, in the run or in the pulse, has tested
    # nothing, and missing counts test nothing either (review finding U1)
    print(f"{full_points} against {half_points}: {'passes' if passed else 'fails'}")
    assert qcrit.timestep_verdict(1.0, 1.001, full_points, half_points)[1] is passed


# playback and claims

@pytest.mark.parametrize("threshold, passed, reason", [
    (2.05, True, ""),
    (2.2, False, "a strike of 2.1 fC does not upset"),
    (1.85, False, "a strike of 1.9 fC upsets"),
], ids=["pass", "above_holds", "below_upsets"])
def test_playback_strikes_the_tolerance_either_side(threshold, passed, reason):
    striker = Striker(threshold)
    check = qcrit.playback(striker, 50.0, 2.0)
    print(check)
    assert check == {"tau_fall_ps": 50.0, "model_fc": 2.0, "passed": passed, "reason": reason}
    assert striker.calls == [(pytest.approx(2.1), 50.0), (pytest.approx(1.9), 50.0)]


def test_playback_fails_both_ways_on_a_turned_cell():
    striker = Striker(2.0, turned=[(0.0, 50.0)])
    check = qcrit.playback(striker, 50.0, 2.0)
    assert not check["passed"]
    assert check["reason"] == "a strike of 2.1 fC does not upset; a strike of 1.9 fC upsets"


def test_playback_of_a_small_model_uses_the_absolute_tolerance():
    striker = Striker(0.52)
    assert qcrit.playback(striker, 50.0, 0.5)["passed"]
    assert striker.charges == pytest.approx([0.55, 0.45])
    # below 0.05 fC the lower strike would carry no charge, so it is not made
    striker = Striker(0.06)
    assert qcrit.playback(striker, 50.0, 0.04)["passed"]
    assert striker.charges == pytest.approx([0.09])


def test_playback_above_the_charge_limit_fails_without_a_strike():
    striker = Striker(10.0)
    check = qcrit.playback(striker, 50.0, 48.0)
    print(check)
    assert not check["passed"] and "lies above the 50 fC limit" in check["reason"]
    assert striker.calls == []


def test_claim_passes_on_a_resolved_rise():
    # the written charge rises 20% from 10 to 20 ps and 16.7% from 20 to 30 ps, so the second pair is struck
    striker = Striker({10.0: 1.0, 20.0: 1.2, 30.0: 1.4})
    check = qcrit.claim(striker, [10.0, 20.0, 30.0], [1.0, 1.2, 1.4])
    assert check == {"passed": True, "reason": "", "pair_ps": [20.0, 30.0]}
    assert striker.calls == [(1.2, 20.0), (1.2, 30.0)]


@pytest.mark.parametrize("charges, pair", [([1.0, 1.1, 1.3], 0), ([1.0, 1.2, 1.3], 1), ([1.0, 2.0, 4.0], 0)])
def test_claim_strikes_the_pair_that_rises_least(charges, pair):
    # both orders of the smaller rise, and a tie, which takes the first pair
    assert qcrit.claim_pair([10.0, 20.0, 30.0], charges) == pair


@pytest.mark.parametrize("thresholds, reason", [
    ({10.0: 1.0, 20.0: 1.25, 30.0: 1.4}, "1.2 fC does not upset at 20 ps"),
    ({10.0: 1.0, 20.0: 1.2, 30.0: 1.15}, "1.2 fC upsets at 30 ps"),
    ({10.0: 1.0, 20.0: 1.25, 30.0: 1.15}, "1.2 fC does not upset at 20 ps; 1.2 fC upsets at 30 ps"),
], ids=["no_upset_at_smaller", "upset_at_larger", "both"])
def test_claim_fails(thresholds, reason):
    check = qcrit.claim(Striker(thresholds), [10.0, 20.0, 30.0], [1.0, 1.2, 1.4])
    print(check)
    assert check == {"passed": False, "reason": reason, "pair_ps": [20.0, 30.0]}


@pytest.mark.parametrize("value, margin", [(2.0, 0.1), (20.0, 1.0), (0.5, 0.05), (0.01, 0.05), (1.0, 0.05),
                                           (1.001, 0.05005), (0.999, 0.05)])
def test_tolerance_is_five_percent_or_fifty_attocoulombs(value, margin):
    assert qcrit.tolerance_fc(value) == pytest.approx(margin, rel=1e-12)


def test_first_strike_is_the_peak_current_capped_at_the_limit():
    assert qcrit.start_fc(40, 2, 10) == pytest.approx(0.32, rel=1e-12)
    assert qcrit.start_fc(40, 2, 60) == pytest.approx(2.32, rel=1e-12)
    assert qcrit.start_fc(1e4, 2, 60) == 50.0


# assembling a unit from pool results

@dataclass
class Result:
    name: str
    error: str | None
    values: dict | None
    key: str = "0" * 64


STRIKES = (specs.Strike(CELL.name, "MH", "101", 2.0, GRID, 40.0), specs.Strike(CELL.name, "SH", "010", 2.0, GRID, 40.0))
MH = qcrit.key(CELL, CORNER, "MH", "101")
SH = qcrit.key(CELL, CORNER, "SH", "010")


def grid(node, statuses=("found",) * 5, passed=True):
    points = [{"tau_fall_ps": tau, "low_fc": 0.99 * charge, "high_fc": charge, "status": status,
               "qcrit_fc": charge if status == "found" else None, "reason": "" if status == "found" else "nokit"}
              for tau, charge, status in zip(GRID, CHARGES, statuses)]
    check = {"tau_fall_ps": 50.0, "model_fc": 2.1, "passed": passed,
             "reason": "" if passed else "a strike of 2.205 fC does not upset"}
    found = all(status == "found" for status in statuses)
    return Result(f"{CELL.name}/{CORNER.name}/qcrit/{node}", None,
                  {"stored_state": 1, "terminal": node, "output_load_ff": 46.08, "points": points,
                   "playback": check if found else None, "rises": found, "cpu_s": 12.34, "runs": 80})


def timestep(move=0.005, passed=True):
    full = {"status": "found", "qcrit_fc": 1.0, "time_points": {"run": 600, "pulse": 60}, "snapshot_points": 900}
    half = {"status": "found", "qcrit_fc": 1.0 + (move or 0), "time_points": {"run": 1100, "pulse": 120},
            "snapshot_points": 1700}
    return Result(f"{CELL.name}/{CORNER.name}/timestep/MH_101", None,
                  {"tau_fall_ps": 10.0, "full": full, "half": half, "cpu_s": 3.0, "runs": 30, "move": move,
                   "passed": passed})


def assemble(grid_results, timestep_results=None):
    return qcrit.assemble(CELL, CORNER, STRIKES, grid_results, [timestep()] if timestep_results is None
                          else timestep_results)


def test_assemble_writes_every_found_group():
    groups, misses, integrity, record = assemble([grid("MH_101"), grid("SH_010")])
    assert misses == {} and integrity == []
    assert groups[0] == {"node": "MH", "polarity": "101", "held": (), "stored_state": 1, "tau_rise_ps": 2.0,
                         "output_load_ff": 46.08, "tau_fall_ps": list(GRID), "qcrit_fc": list(CHARGES),
                         "rises": True}
    assert [(g["node"], g["polarity"]) for g in groups] == [("MH", "101"), ("SH", "010")]
    assert record["timestep"]["move"] == 0.005 and record["timestep"]["full_points"] == {"run": 600, "pulse": 60}
    assert (record["timestep"]["full_snapshot_points"], record["timestep"]["half_snapshot_points"]) == (900, 1700)
    assert record["groups"]["SH_010"]["runs"] == 80 and record["groups"]["SH_010"]["playback"]["passed"]


def test_assemble_lists_each_failed_point():
    statuses = ("found", "found", "found", "non-monotonic", "out of reach")
    groups, misses, _, _ = assemble([grid("MH_101", statuses), grid("SH_010")])
    assert [g["node"] for g in groups] == ["SH"]
    assert misses == {MH: "left out: 40 ps non-monotonic (nokit); 60 ps out of reach (nokit)"}


def test_assemble_leaves_out_a_failed_playback():
    groups, misses, _, _ = assemble([grid("MH_101"), grid("SH_010", passed=False)])
    assert [g["node"] for g in groups] == ["MH"]
    assert misses == {SH: "left out: playback at 50 ps of the model value 2.1 fC fails: a strike of 2.205 fC "
                          "does not upset"}


@pytest.mark.parametrize("timesteps, reason", [
    ([timestep(0.025, False)], "halving the step limits moved the critical charge of "
                               f"{CELL.name}/{CORNER.name}/timestep/MH_101 by 2.50% (time points 600 and 1100, "
                               "in the pulse 60 and 120), not below 1.8% with more points of both at the halved "
                               "limits"),
    ([timestep(None, False)], "by no result (time points 600 and 1100, in the pulse 60 and 120), not below 1.8% "
                              "with more points of both at the halved limits"),
    ([Result("step", "ngspice exited 1\n  | nokit", None)], "the timestep check failed to run (ngspice exited 1)"),
    ([], "no timestep check was run for the unit"),
], ids=["moved", "no_result", "error", "none"])
def test_assemble_leaves_out_every_group_on_a_failed_timestep(timesteps, reason):
    groups, misses, integrity, _ = assemble([grid("MH_101"), grid("SH_010")], timesteps)
    print(misses)
    assert groups == [] and integrity == [] and set(misses) == {MH, SH}
    assert all(miss.startswith("left out: ") and miss.endswith(reason) for miss in misses.values())


def test_assemble_lists_a_failed_run():
    failed = Result(f"{CELL.name}/{CORNER.name}/qcrit/MH_101", "measure failed: nokit\n  | tail", None)
    groups, misses, _, _ = assemble([failed, grid("SH_010")])
    assert [g["node"] for g in groups] == ["SH"]
    assert misses == {MH: f"{failed.name}: measure failed: nokit"}


@pytest.mark.parametrize("where", ["grid", "timestep"])
def test_assemble_returns_only_the_integrity_error(where):
    stop = Result("stop", None, {"integrity": f"{CELL.name} at {CORNER.name}, node MH, polarity 101: nokit"})
    grids = [grid("MH_101"), stop] if where == "grid" else [grid("MH_101"), grid("SH_010")]
    assert assemble(grids, [stop] if where == "timestep" else None) == ([], {}, [stop.values["integrity"]], {})


def test_cache_key_holds_the_strike_and_search_code():
    # a changed strike rule or search must make every critical-charge job new (review finding R10)
    names = {Path(path).name for path in qcrit.QCRIT_MODULES}
    assert {"qcrit.py", "strike.py", "bisect.py", "timing.py"} <= names


# held states and their snapshots

def snapshot_records(cell, corner, load, steps=(strike.STEP_PS,), inner=0.3):
    """Snapshot records by held-state name, written by hand: the first node of each latch at the stored value,
    its partner at the complement, the inverted output, and one inner node."""
    sites = kit.storage_map(cell.name, cell.storage_nodes, latches=dict(cell.storage))
    latches = dict(cell.storage)
    first = {}
    for node, latch in cell.storage:
        first.setdefault(latch, node)
    records = {}
    for step in steps:
        for clock in (0, 1):
            for stored in (0, 1):
                values = {f"x1.{site.terminal.lower()}": corner.vdd * (stored if first[latches[site.node]] == site.node
                                                                       else 1 - stored) for site in sites.values()}
                values["out"] = corner.vdd * (stored ^ int(cell.output_inverted))
                values["x1.n_inner"] = inner
                name = strike.HeldState(cell, corner, load, stored, clock, step).name
                records[name] = {"values": values, "moves": {key: 0.0 for key in values},
                                 "time_points": int(900 / step) + stored, "stop_ps": 1000.0}
    return records


def names_the_strike(text, node="MH", polarity="101"):
    print(text)
    for part in (DFFH.name, CORNER.name, f"node {node}", f"polarity {polarity}"):
        assert part in text


def test_held_states_are_both_stored_values_at_each_holding_clock():
    states = qcrit.held_states(DFFH, CORNER, ["MH", "MS"], 46.08)
    assert [(s.stored, s.clock, s.step_ps, s.load_ff) for s in states] == [(0, 1, 1, 46.08), (1, 1, 1, 46.08)]
    states = qcrit.held_states(DFFH, CORNER, ["SH", "MH"], 23.04, (1, 0.5))
    assert [(s.step_ps, s.clock, s.stored) for s in states] == [
        (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1), (0.5, 0, 0), (0.5, 0, 1), (0.5, 1, 0), (0.5, 1, 1)]
    assert {s.load_ff for s in states} == {23.04}


def test_unit_states_hold_the_grid_and_the_halved_timestep_check():
    states = qcrit.unit_states(DFFH, CORNER, SPEC)
    print([state.name.split("/")[-1] for state in states])
    full = [s for s in states if s.step_ps == strike.STEP_PS]
    half = [s for s in states if s.step_ps == strike.STEP_PS / 2]
    assert {(s.stored, s.clock) for s in full} == {(0, 0), (1, 0), (0, 1), (1, 1)}
    # the timestep check strikes the first node of the spec, MH, a master that holds with the clock high
    assert SPEC.of(DFFH.name)[0].node == "MH"
    assert {(s.stored, s.clock) for s in half} == {(0, 1), (1, 1)} and len(states) == 6
    assert {s.load_ff for s in states} == {strike.bench_load_ff(DFFH)} == {46.08}
    assert qcrit.unit_states(DFFH, CORNER, None) == []


def test_group_states_are_at_the_group_load():
    group = {"node": "SH", "output_load_ff": 23.04}
    states = qcrit.group_states(DFFH, CORNER, group)
    assert [(s.stored, s.clock, s.load_ff) for s in states] == [(0, 0, 23.04), (1, 0, 23.04)]
    assert all("load23.04_step1" in s.name for s in states)


def test_take_snapshots_runs_each_state_once_and_keeps_an_error_line(tmp_path, monkeypatch):
    states = qcrit.held_states(DFFH, CORNER, ["MH"], 46.08)
    ran = []

    def run(decks, workers, cache_dir, run_root):
        ran.extend(decks)
        return [SimpleNamespace(values={"values": {}, "moves": {}}, error=None, cached=False, cpu_s=1.5,
                                cpu_s_stored=None),
                SimpleNamespace(values=None, error="ngspice exited 1\n  | tail line", cached=False, cpu_s=0.5,
                                cpu_s_stored=None)]

    monkeypatch.setattr(qcrit.pool, "run", run)
    taken = qcrit.take_snapshots(states + states[:1], tmp_path, 2)
    print(taken)
    assert [deck.name for deck in ran] == [state.name for state in states]
    assert taken == {states[0].name: {"values": {}, "moves": {}, "cpu_s": 1.5}, states[1].name: "ngspice exited 1"}
    assert dict(ran[0].files)["cell.sp"] == str(tmp_path / "netlists" / f"{DFFH.name}.sp")


# the decks on the snapshots

ENTRY = SPEC.of(DFFH.name)[0]
HELD_NAME = strike.HeldState(DFFH, CORNER, 46.08, 1, 1).name


def test_first_deck_is_the_first_strike_on_the_snapshot(tmp_path):
    snapshots = snapshot_records(DFFH, CORNER, 46.08)
    deck = qcrit.grid_deck(DFFH, CORNER, ENTRY, tmp_path, SPEC.unseen_tau_fall_ps, snapshots)
    bench, plan = deck.measure.keywords["bench"], deck.measure.keywords["plan"]
    start = qcrit.start_fc(ENTRY.peak_ua, ENTRY.tau_rise_ps, ENTRY.tau_fall_ps[0])
    assert deck.text == strike.Striker(bench, plan, tmp_path).first_strike(start, ENTRY.tau_fall_ps[0])
    amplitude = float(re.search(r"^\.param amp=(\S+)", deck.text, re.M).group(1))
    # the first strike carries the spec's peak current
    assert amplitude == pytest.approx(ENTRY.peak_ua * 1e-6, rel=1e-9)
    assert bench.stored == 1 and bench.load_ff == 46.08
    assert "partner MS at N_M6_d, output load 46.08 fF" in plan
    initial = " ".join(line for line in deck.text.splitlines() if line.startswith(".ic "))
    for item in ("v(out)=0.000000", "v(hit)=0.700000", "v(part)=0.000000", "v(x1.n_inner)=0.300000"):
        assert item in initial.split()
    print(plan)


@pytest.mark.parametrize("name", ["x1.n_m3_d", "x1.n_m6_d", "out", "x1.n_inner"],
                         ids=["node", "partner", "output", "inner"])
def test_snapshot_value_enters_the_deck_and_its_cache_key(tmp_path, name):
    snapshots = snapshot_records(DFFH, CORNER, 46.08)
    first = qcrit.grid_deck(DFFH, CORNER, ENTRY, tmp_path, SPEC.unseen_tau_fall_ps, snapshots)
    copied = snapshot_records(DFFH, CORNER, 46.08)
    again = qcrit.grid_deck(DFFH, CORNER, ENTRY, tmp_path, SPEC.unseen_tau_fall_ps, copied)
    assert again.text == first.text and pool.cache_key(again) == pool.cache_key(first)

    # one value moved by the last digit that the snapshot keeps
    snapshots[HELD_NAME]["values"][name] += 1e-6
    moved = qcrit.grid_deck(DFFH, CORNER, ENTRY, tmp_path, SPEC.unseen_tau_fall_ps, snapshots)
    changed = [line for line in moved.text.splitlines() if line not in first.text.splitlines()]
    print(changed)
    assert moved.text != first.text and len(changed) == 1 and changed[0].startswith(".ic ")
    assert pool.cache_key(moved) != pool.cache_key(first)


def test_timestep_check_halves_every_step_limit_on_its_own_snapshot(tmp_path):
    snapshots = {**snapshot_records(DFFH, CORNER, 46.08),
                 **snapshot_records(DFFH, CORNER, 46.08, (strike.STEP_PS / 2,), inner=0.31)}
    deck = qcrit.timestep_deck(DFFH, CORNER, ENTRY, tmp_path, snapshots)
    full, half = deck.measure.keywords["benches"]
    assert (full.step_ps, half.step_ps) == (strike.STEP_PS, strike.STEP_PS / 2) and half.stored == full.stored == 1

    # each bench is built on the snapshot of its own held state
    full_name, half_name = (strike.HeldState(DFFH, CORNER, 46.08, b.stored, b.clock, b.step_ps).name
                            for b in (full, half))
    print(full_name, half_name)
    assert full_name == HELD_NAME and half_name != full_name
    assert full.snapshot == tuple(sorted(snapshots[full_name]["values"].items()))
    assert half.snapshot == tuple(sorted(snapshots[half_name]["values"].items())) != full.snapshot
    assert dict(deck.measure.keywords["snapshot_points"]) == {1: 901, 0.5: 1801}

    # every limit halved, the charge tolerance kept
    def limits(text):
        options = re.search(r"^\.options chgtol=(\S+) trtol=(\S+) abstol=1e-10$", text, re.M)
        tran = re.search(r"^tran (\S+) \S+ 0 (\S+)$", text, re.M)
        return {"CHGTOL": float(options.group(1)), "TRTOL": float(options.group(2)), "STEP": float(tran.group(1)),
                "LARGEST": float(tran.group(2))}

    full_limits, half_limits = (limits(strike.Striker(b, "limits", tmp_path).template) for b in (full, half))
    print(full_limits, half_limits)
    for key in ("STEP", "LARGEST"):
        assert half_limits[key] == pytest.approx(full_limits[key] / 2, rel=1e-12)
    # the trapezoidal step follows the square root of trtol, so halving the steps takes a quarter of it
    assert half_limits["TRTOL"] == pytest.approx(full_limits["TRTOL"] / 4, rel=1e-12)
    assert half_limits["CHGTOL"] == full_limits["CHGTOL"]
    assert full_limits == {"CHGTOL": 1e-18, "TRTOL": 0.5, "STEP": 1e-12, "LARGEST": 2e-11}
    assert limits(deck.text) == full_limits

    # the pulse's breakpoints every fifth of a fall constant, every tenth at the halved limits
    def marks(bench):
        text = strike.trial_text(strike.Striker(bench, "marks", tmp_path).template, bench, 1e-5, 10.0)
        corners = [float(x) for x in re.search(r"^vmark mark 0 pwl\((.*)\)$", text, re.M).group(1).split()[::2]]
        return corners[1], [b - a for a, b in zip(corners[1:], corners[2:])]
    (full_start, full_gaps), (half_start, half_gaps) = marks(full), marks(half)
    print(f"breakpoints from {full_start:g} s: {len(full_gaps)} and {len(half_gaps)} gaps")
    assert full_start == half_start == pytest.approx(strike.LEAD_PS * 1e-12)
    assert full_gaps == pytest.approx([2e-12] * 25) and half_gaps == pytest.approx([1e-12] * 50)

    # no halved snapshot, no check
    missing = {name: value for name, value in snapshots.items() if name != half_name}
    with pytest.raises(strike.IntegrityError, match=f"no snapshot {re.escape(half_name)} was taken") as err:
        qcrit.timestep_deck(DFFH, CORNER, ENTRY, tmp_path, missing)
    names_the_strike(str(err.value))


def written_group(load):
    return {"node": "MH", "polarity": "101", "stored_state": 1, "tau_rise_ps": 2.0, "output_load_ff": load,
            "tau_fall_ps": list(GRID), "qcrit_fc": list(CHARGES), "rises": True}


@pytest.mark.parametrize("kind", ["playback", "claim", "unseen"])
def test_written_group_is_struck_at_its_own_load(tmp_path, kind):
    group = written_group(23.04)
    snapshots = snapshot_records(DFFH, CORNER, 23.04)
    if kind == "unseen":
        deck = qcrit.unseen_deck(DFFH, CORNER, group, tmp_path, [15.0, 25.0, 50.0], snapshots)
    else:
        deck = qcrit.check_deck(DFFH, CORNER, group, tmp_path, kind, snapshots, 50.0 if kind == "playback" else None)
    bench = deck.measure.keywords["bench"]
    assert bench.load_ff == 23.04 and bench.stored == 1
    assert re.search(r"^\.param vdd=0\.7 cl=2\.304e-14$", deck.text, re.M)
    assert "output load 23.04 fF" in deck.measure.keywords["plan"]

    # snapshots at the bench load do not serve a group written at another
    with pytest.raises(strike.IntegrityError, match="load23.04") as err:
        qcrit.check_deck(DFFH, CORNER, group, tmp_path, "playback", snapshot_records(DFFH, CORNER, 46.08), 50.0)
    names_the_strike(str(err.value))


def test_written_stored_state_is_checked_against_its_snapshot(tmp_path):
    # a group written storing 0 while the snapshot holds MH low there cannot be struck 101
    group = {**written_group(46.08), "stored_state": 0}
    with pytest.raises(strike.IntegrityError, match="in the snapshot storing 0, the node is at 0.000 V") as err:
        qcrit.check_deck(DFFH, CORNER, group, tmp_path, "playback", snapshot_records(DFFH, CORNER, 46.08), 50.0)
    names_the_strike(str(err.value))


@pytest.mark.parametrize("load, passed", [(46.08, True), (0.72, True), (46.0, False), (-1.0, False), (92.16, False)],
                         ids=["largest", "smallest", "off_the_index", "negative", "x2_index"])
def test_written_load_must_be_a_load_of_the_index(load, passed):
    group = {"node": "MH", "polarity": "101", "output_load_ff": load}
    print(f"{DFFH.name} group at {load:g} fF: {'read' if passed else 'refused'}")
    if passed:
        assert qcrit.group_load(DFFH, group) == load
        return
    with pytest.raises(strike.IntegrityError, match="not a load of the cell's index"):
        qcrit.group_states(DFFH, CORNER, group)


SCAN = next(cell for cell in CELLS if cell.name == "SDFHx1_ASAP7_75t_R")


def test_the_scan_flop_is_struck_from_the_states_of_both_modes():
    states = qcrit.unit_states(SCAN, CORNER, SPEC)
    names = [state.name.split("/")[-1] for state in states]
    print(names)
    full = [s for s in states if s.step_ps == strike.STEP_PS]
    # master and slave nodes at both clock levels, both stored values, in each mode of the scan mux
    assert {(s.held, s.clock, s.stored) for s in full} == {
        (held, clock, stored) for held in ((("SE", 0),), (("SE", 1),)) for clock in (0, 1) for stored in (0, 1)}
    assert len(set(names)) == len(names) == 10
    # the timestep check strikes the spec's first strike of the cell, MH with SE low
    first = SPEC.of(SCAN.name)[0]
    assert (first.node, first.held) == ("MH", (("SE", 0),))
    assert {(s.held, s.clock) for s in states if s.step_ps != strike.STEP_PS} == {((("SE", 0),), 1)}


def test_written_group_under_held_levels_starts_from_their_states():
    group = {"node": "SH", "output_load_ff": 46.08, "held": [["SE", 1]], "polarity": "101"}
    states = qcrit.group_states(SCAN, CORNER, group)
    assert [(s.stored, s.clock, s.held) for s in states] == [(0, 0, (("SE", 1),)), (1, 0, (("SE", 1),))]
    assert all(s.name.endswith("_step1_SE1") for s in states)
    assert qcrit.key(SCAN, CORNER, "SH", "101", (("SE", 1),)) == f"qcrit:{SCAN.name}/{CORNER.name}/SH/101/SE1"


@pytest.mark.parametrize("threshold, status", [(7.9, "found"), (8.1, "out of reach")],
                         ids=["under_the_ceiling", "over_the_ceiling"])
def test_search_under_a_lower_ceiling_strikes_nothing_above_it(threshold, status):
    striker = Striker(threshold)
    point = qcrit.search(striker, 10.0, 1.0, ceiling=8.0)
    print(point, max(striker.charges))
    assert point["status"] == status and max(striker.charges) == 8.0
    if status == "out of reach":
        assert point["low_fc"] == 8.0 and point["reason"] == "no upset up to 8 fC"
    else:
        # the monotonicity strikes at 1.02, 2 and 4 times lie above the ceiling and are named
        assert 7.9 <= point["qcrit_fc"] < 8.0 and point["unstruck"] == [1.02, 2.0, 4.0]
