"""Checks of the written critical-charge model"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from ocf import kit, liberty, playback, qcrit, specs
from test_characterise import snapshot_record

ROOT = Path(__file__).resolve().parents[1]
CELLS = specs.read_cells(ROOT / "cells.toml")
STRIKES = specs.read_strikes(ROOT / "strikes" / "default.toml", CELLS)
DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx2_ASAP7_75t_R"
SDFH = "SDFHx1_ASAP7_75t_R"


def result(values=None, error=None):
    return SimpleNamespace(values=values, error=error)


def deck(name):
    return SimpleNamespace(name=name)


def test_expected_groups_follow_the_spec_less_the_pending_rows():
    print("groups asked of each cell at one corner")
    every = playback.expected_groups(STRIKES, CELLS, "tt_0p70v_25c", [])
    assert set(every) == {cell.name for cell in CELLS}
    assert len(every[DFFH]) == 8 and "MH_101" in every[DFFH]
    assert len(every[SDFH]) == 16 and {"MH_101_SE0", "MH_101_SE1"} <= every[SDFH]

    fewer = playback.expected_groups(STRIKES, CELLS, "tt_0p70v_25c",
                                     [f"qcrit:{DFFH}/tt_0p70v_25c/MH/101", f"ocf:liberty:{DFFL}/tt_0p70v_25c/present",
                                      f"qcrit:{SDFH}/tt_0p70v_25c/MH/101/SE1"])
    assert "MH_101" not in fewer[DFFH] and len(fewer[DFFH]) == 7
    assert "MH_101_SE1" not in fewer[SDFH] and "MH_101_SE0" in fewer[SDFH] and len(fewer[SDFH]) == 15
    assert DFFL not in fewer


def test_a_library_without_its_groups_fails_before_any_strike(tmp_path):
    print("a merged library whose flops carry no critical charge")
    (tmp_path / "ocf_tt_0p70v_25c.lib").write_text(f"library (x) {{\n  cell ({DFFH}) {{\n  }}\n}}\n")
    corner = next(c for c in specs.read_corner_files([ROOT / "corners" / "reference.toml"]))
    decks, problems = playback.plan(CELLS, [corner], STRIKES, tmp_path, tmp_path / "build", [], 1)
    assert decks == []
    # every group of the spec: eight of each flop, four of each latch and of the clock gate, sixteen of the scan flop
    assert len(problems) == 44
    assert any(f"{DFFH} at tt_0p70v_25c: no group MH_101 in the library" in problem for problem in problems)
    assert any(f"{SDFH} at tt_0p70v_25c: no group SS_010_SE1 in the library" in problem for problem in problems)


def test_a_missing_library_fails(tmp_path):
    corner = next(c for c in specs.read_corner_files([ROOT / "corners" / "reference.toml"]))
    with pytest.raises(playback.PlaybackError, match="library is missing"):
        playback.plan(CELLS, [corner], STRIKES, tmp_path, tmp_path / "build", [], 1)


def test_verdicts_fail_on_every_kind_of_trouble():
    print("one verdict line per job")
    decks = [deck(f"job{k}") for k in range(5)]
    results = [result({"passed": True, "model_fc": 1.5, "tau_fall_ps": 50.0, "reason": ""}),
               result({"passed": True, "reason": "", "pair_ps": [10, 20]}),
               result({"passed": False, "reason": "a strike of 1.4 fC upsets"}),
               result({"integrity": "DFFH at tt, node MH, polarity 101: first excursion"}),
               result(None, "ngspice exited 1\n  | tail")]
    lines, failed = playback.verdicts(decks, results)
    assert failed == 3
    assert lines[0] == "job0: pass, model 1.5 fC at 50 ps"
    assert lines[2] == "job2: FAIL, a strike of 1.4 fC upsets"
    assert "first excursion" in lines[3] and "did not run (ngspice exited 1)" in lines[4]


def test_unseen_summary_picks_the_worst_by_size_in_both_orders():
    print("worst and median of the unseen errors")
    rows = [{"corner": "tt", "error": 0.01, "within": True}, {"corner": "tt", "error": -0.03, "within": True},
            {"corner": "tt", "error": 0.02, "within": True}, {"corner": "tt", "error": None, "within": None}]
    for ordered in (rows, list(reversed(rows))):
        summary = playback.unseen_summary(ordered)["tt"]
        assert summary["worst"] == -0.03
        assert summary["median"] == pytest.approx(0.02)
        assert (summary["points"], summary["outside"], summary["not found"]) == (3, 0, 1)
    outside = playback.unseen_summary(rows + [{"corner": "tt", "error": 0.08, "within": False}])["tt"]
    assert outside["worst"] == 0.08 and outside["outside"] == 1


def test_unseen_rows_name_the_job_that_failed():
    decks = [deck(f"{DFFH}/tt_0p70v_25c/unseen/MH_101"), deck(f"{DFFH}/tt_0p70v_25c/unseen/MH_010")]
    point = {"tau_fall_ps": 50.0, "model_fc": 1.4, "qcrit_fc": 1.38, "error": 0.0145, "within": True,
             "status": "found", "reason": ""}
    rows, problems = playback.unseen_rows(decks, [result({"points": [point]}), result({"integrity": "stopped"})])
    assert rows[0]["group"] == "MH_101" and rows[0]["error"] == 0.0145
    assert problems == [f"{DFFH}/tt_0p70v_25c/unseen/MH_010: stopped"]


# the snapshots of the written groups

FLOP = next(cell for cell in CELLS if cell.name == DFFH)
GRID = [10.0, 20.0, 30.0, 40.0, 60.0]


def group(node, polarity, load, stored=1):
    return {"node": node, "polarity": polarity, "held": (), "stored_state": stored, "tau_rise_ps": 2.0,
            "output_load_ff": load,
            "tau_fall_ps": GRID, "qcrit_fc": [1.0, 1.3, 1.5, 1.8, 2.4], "rises": True}


@pytest.fixture
def snapshots_taken(monkeypatch):
    """Snapshots by hand in place of the pool; those at a clock level listed in failed did not run."""
    asked = []

    def take(states, build, workers):
        asked.extend(states)
        return {state.name: "ngspice exited 1" if state.clock in take.failed else snapshot_record(state)
                for state in states}

    take.failed = ()
    monkeypatch.setattr(qcrit, "take_snapshots", take)
    return asked, take


def test_broken_snapshot_is_a_problem_and_other_groups_go_on(tmp_path, monkeypatch, snapshots_taken):
    print("two written groups, the slave's snapshots failed")
    asked, take = snapshots_taken
    take.failed = (0,)
    written = {DFFH: [group("MH", "101", 46.08), group("SH", "010", 23.04, stored=0)]}
    monkeypatch.setattr(playback, "written_groups", lambda library, cells: written)
    corner = next(c for c in specs.read_corner_files([ROOT / "corners" / "reference.toml"]))
    decks, problems = playback.plan(CELLS, [corner], STRIKES, tmp_path, tmp_path / "build", [], 1)

    # the snapshots are taken at each group's own load
    assert sorted((s.clock, s.stored, s.load_ff) for s in asked) == [(0, 0, 23.04), (0, 1, 23.04), (1, 0, 46.08),
                                                                   (1, 1, 46.08)]
    assert [deck.name for deck in decks] == [f"{DFFH}/tt_0p70v_25c/playback/MH_101",
                                             f"{DFFH}/tt_0p70v_25c/claim/MH_101"]
    broken = [problem for problem in problems if "did not run" in problem]
    print(broken)
    assert len(broken) == 1
    for part in (DFFH, "tt_0p70v_25c", "node SH", "polarity 010", "load 23.04 fF"):
        assert part in broken[0]


def test_unseen_plan_stops_on_a_broken_snapshot(tmp_path, monkeypatch, snapshots_taken):
    asked, take = snapshots_taken
    corner = next(c for c in specs.read_corner_files([ROOT / "corners" / "reference.toml"]))
    (tmp_path / corner.name).mkdir()
    (tmp_path / corner.name / f"{DFFH}.lib").write_text("")
    monkeypatch.setattr(playback.liberty, "read_qcrit", lambda path, name: [group("MH", "101", 23.04)])
    decks = playback.unseen_plan([FLOP], [corner], STRIKES, tmp_path, tmp_path / "build", 1)
    assert [deck.measure.keywords["bench"].load_ff for deck in decks] == [23.04]
    assert {s.load_ff for s in asked} == {23.04}

    take.failed = (1,)
    with pytest.raises(qcrit.IntegrityError, match="did not run") as err:
        playback.unseen_plan([FLOP], [corner], STRIKES, tmp_path, tmp_path / "build", 1)
    print(err.value)
    assert f"{DFFH} at tt_0p70v_25c, node MH, polarity 101" in str(err.value)
