"""Misses list tests"""

import json

import pytest

from ocf import misses

UNIT = {"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt_0p70v_25c",
        "misses": {"arc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN": "cell_fall[4] falls with load"}}


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_equal_lists_agree(tmp_path):
    rows = misses.read_pending(pending(tmp_path, "# open\narc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN  falls\n"
                                                  "spec:qcrit  not built yet\n"))
    assert misses.compare([UNIT], rows) == []


def test_unlisted_miss_and_stale_row_both_differ(tmp_path):
    rows = misses.read_pending(pending(tmp_path, "ocf:liberty:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/present  gone\n"))
    problems = misses.compare([UNIT], rows)
    assert len(problems) == 2
    assert "has no row" in problems[0] and "did not miss" in problems[1]


def test_rows_of_other_units_are_not_compared(tmp_path):
    rows = misses.read_pending(pending(tmp_path, "arc:DFFLQNx2_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN  other\n"))
    assert len(misses.compare([UNIT], rows)) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(misses.MissesError, match="no reason"):
        misses.read_pending(pending(tmp_path, "spec:qcrit\n"))


def test_rewrite_replaces_only_the_built_units(tmp_path):
    path = pending(tmp_path, "# open\nspec:qcrit  not built yet\n"
                             "ocf:liberty:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/present  old\n")
    misses.rewrite(path, [UNIT])
    text = path.read_text()
    assert "# open" in text and "spec:qcrit" in text and "present  old" not in text
    assert "arc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN  cell_fall[4] falls with load" in text


def test_missing_or_garbled_summaries_fail(tmp_path):
    with pytest.raises(misses.MissesError, match="no unit summaries"):
        misses.unit_summaries(tmp_path, ["tt_0p70v_25c"])
    folder = tmp_path / "units" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    (folder / "x.json").write_text(json.dumps({"cell": "x"}))
    with pytest.raises(misses.MissesError, match="unreadable"):
        misses.unit_summaries(tmp_path, ["tt_0p70v_25c"])


def test_other_kinds_of_rows_of_the_same_unit_are_not_claimed(tmp_path):
    text = ("arc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN  falls\n"
            "spec:window-profile  not built yet\n")
    path = pending(tmp_path, text)
    assert misses.compare([UNIT], misses.read_pending(path)) == []
    misses.rewrite(path, [UNIT])
    assert "spec:window-profile" in path.read_text()


def test_critical_charge_rows_belong_to_their_unit(tmp_path):
    row = "qcrit:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/MH/101"
    path = pending(tmp_path, f"{row}  out of reach\n")
    unit = {**UNIT, "misses": {}}
    assert misses.compare([unit], misses.read_pending(path)) == [
        f"{row} stands in the pending list but did not miss in the build"]
    misses.rewrite(path, [{**UNIT, "misses": {row: "non-monotonic"}}])
    assert path.read_text().strip() == f"{row}  non-monotonic"


def test_absent_cell_row_belongs_to_its_unit(tmp_path):
    absent = {"cell": "nokit_DFF", "corner": "tt_0p70v_25c", "misses": {"cell:nokit_DFF": "not in the kit"}}
    rows = misses.read_pending(pending(tmp_path, "cell:nokit_DFF  not in the kit\n"))
    assert misses.compare([absent], rows) == []


def test_unknown_key_fails(tmp_path):
    with pytest.raises(misses.MissesError, match="not a key"):
        misses.read_pending(pending(tmp_path, "| doAnalyses: TRAN: Timestep too small\n"))


def test_multi_line_reason_is_refused(tmp_path):
    unit = dict(UNIT, misses={"arc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK_to_QN": "first\n  | second"})
    with pytest.raises(misses.MissesError, match="one-line"):
        misses.rewrite(pending(tmp_path, "spec:qcrit  not built yet\n"), [unit])
