"""The constraint check between grid points: where it bisects, its bound, its rows and its misses"""

from pathlib import Path

import pytest

from ocf import between, characterise, constraints, liberty, specs
from ocf.pool import Result
from ocf.specs import Cell, Corner

ROOT = Path(__file__).resolve().parents[1]
CORNER = Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
DFFH = Cell("DFFHQNx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1)


def test_check_slews_lie_in_the_middle_and_the_last_interval():
    # the index before the mend, then the index of the mend: its points are those that showed the fault
    assert between.check_slews((5, 20, 80, 320)) == (40.0, 160.0)
    assert between.check_slews((5, 20, 40, 80, 160, 320)) == (56.6, 226.3)
    assert between.check_slews((5, 20, 80, 160, 320)) == (40.0, 226.3)
    # the order given does not matter
    assert between.check_slews((320, 5, 80, 20)) == (40.0, 160.0)


def test_check_slews_of_the_written_index_lie_between_its_grid_points():
    for slew in between.check_slews(constraints.SLEWS_PS):
        assert slew not in constraints.SLEWS_PS
    last = between.check_slews(constraints.SLEWS_PS)[-1]
    assert constraints.SLEWS_PS[-2] < last < constraints.SLEWS_PS[-1]


@pytest.mark.parametrize("index", [(5, 20), (5, 20, 20, 80), (0, 20, 80), (-5, 20, 80), ()])
def test_an_index_of_too_few_or_repeated_or_non_positive_slews_fails(index):
    with pytest.raises(between.BetweenError, match="fewer than three"):
        between.check_slews(index)


@pytest.mark.parametrize("table, direct, within", [
    # 2 ps rules up to 40 ps of bisection, then 5%
    (12.0, 10.0, True), (12.01, 10.0, False), (7.99, 10.0, False), (8.0, 10.0, True),
    (105.0, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    # a negative setup or hold takes 5% of its size
    (-63.0, -60.0, True), (-63.01, -60.0, False), (-56.99, -60.0, False),
    # at 40 ps the two bounds meet
    (42.0, 40.0, True), (42.01, 40.0, False),
])
def test_bound_is_five_percent_or_two_picoseconds_whichever_is_larger(table, direct, within):
    error, bound, found = between.judge(table, direct)
    assert found is within
    assert error == pytest.approx(table - direct)
    assert bound == pytest.approx(max(2.0, 0.05 * abs(direct)))


def written(values=None):
    """One 3x3 table of the 5, 20, 80 ps index whose corners all differ."""
    return {"data_slews": [5.0, 20.0, 80.0], "clock_slews": [5.0, 20.0, 80.0],
            "values": values or [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]]}


def row_result(table, clock_slew, points, error=None):
    name = f"{DFFH.name}/{CORNER.name}/between/{table.deck_label(DFFH)}_clock{clock_slew:g}"
    if error:
        return Result(name, "k", None, error, False, 1.0)
    found = [{"data_slew_ps": d, "clock_slew_ps": clock_slew, "status": status, "value_ps": value,
              "low_ps": None, "high_ps": None, "reason": reason, "reference_ps": 50.0, "runs": 9}
             for d, value, status, reason in points]
    return Result(name, "k", {"points": found, "cpu_s": 2.0, "runs": 18}, None, False, 1.0)


SETUP_RISE = constraints.Table("setup", "rise")
HOLD_FALL = constraints.Table("hold", "fall")


def test_rows_read_the_table_bilinearly_off_the_grid_in_both_axes_and_the_last_interval():
    tables = {SETUP_RISE.label(DFFH): written()}
    # (40, 50): in the last interval of both axes, u = 1/3 and v = 1/2, by hand from the four corners 7, 11, 17, 29
    by_hand = (2 / 3) * (1 / 2) * 7 + (1 / 3) * (1 / 2) * 17 + (2 / 3) * (1 / 2) * 11 + (1 / 3) * (1 / 2) * 29
    # (10, 50): first interval of the data, last of the clock: u = 1/3 between 5 and 20, v = 1/2
    first = (2 / 3) * (1 / 2) * 2 + (1 / 3) * (1 / 2) * 7 + (2 / 3) * (1 / 2) * 5 + (1 / 3) * (1 / 2) * 11
    result = row_result(SETUP_RISE, 50.0, [(40.0, by_hand - 1.5, "found", ""), (10.0, first + 2.5, "found", "")])
    rows = between.rows(DFFH, CORNER, tables, [result])
    assert [row["table_ps"] for row in rows] == pytest.approx([by_hand, first])
    assert by_hand == pytest.approx(41 / 3)
    assert [row["error_ps"] for row in rows] == pytest.approx([1.5, -2.5])
    assert [row["within"] for row in rows] == [True, False]
    assert rows[0]["table"] == "D_setup_rising_rise_constraint" and rows[0]["clock_slew_ps"] == 50.0


def test_a_failed_row_or_an_open_point_gives_rows_without_an_error_and_a_miss():
    tables = {SETUP_RISE.label(DFFH): written(), HOLD_FALL.label(DFFH): written()}
    # each table's other row, at clock slew 10 ps, finds the table's own values
    table = written()
    exact = [(d, liberty.interpolate(table["data_slews"], table["clock_slews"], table["values"], d, 10.0), "found", "")
             for d in (10.0, 40.0)]
    results = [row_result(SETUP_RISE, 50.0, [], error="ngspice stopped the run at its limit\nmore"),
               row_result(HOLD_FALL, 50.0, [(40.0, None, "open", "all 13 trials low"), (10.0, 4.0, "found", "")]),
               row_result(SETUP_RISE, 10.0, exact), row_result(HOLD_FALL, 10.0, exact)]
    rows = between.rows(DFFH, CORNER, tables, results)
    # the failed job stood for both data slews of its row, so it gives two rows, read at their points
    assert [row["within"] for row in rows] == [None, None, None, True, True, True, True, True]
    assert [(row["data_slew_ps"], row["clock_slew_ps"]) for row in rows[:2]] == [(10.0, 50.0), (40.0, 50.0)]
    assert rows[1]["table_ps"] == pytest.approx(41 / 3) and rows[0]["status"] == "error"
    missed = between.misses(rows, tables)
    assert set(missed) == {"D_setup_rising_rise_constraint", "D_hold_rising_fall_constraint"}
    assert "ngspice stopped the run at its limit" in missed["D_setup_rising_rise_constraint"]
    assert "not found at data slew 40 ps, clock slew 50 ps (open, all 13 trials low)" in missed[
        "D_hold_rising_fall_constraint"]


def test_a_written_table_with_fewer_check_points_than_its_index_gives_is_a_miss():
    tables = {SETUP_RISE.label(DFFH): written(), HOLD_FALL.label(DFFH): written()}
    whole = [row_result(SETUP_RISE, clock, [(10.0, 4.0, "found", ""), (40.0, 20.0, "found", "")])
             for clock in (10.0, 40.0)]
    rows = between.rows(DFFH, CORNER, tables, whole + whole[:1])
    assert between.points_per_table(written()) == 4
    missed = between.misses(rows, tables)
    # the hold table has no row at all, the setup table one row too many
    assert missed[HOLD_FALL.label(DFFH)] == "between grid points: 0 of its 4 check points were run"
    assert missed[SETUP_RISE.label(DFFH)] == "between grid points: 6 of its 4 check points were run"
    # with its four points the table is judged by its errors alone
    assert "check points were run" not in between.misses(rows[:4], {SETUP_RISE.label(DFFH): written()}).get(
        SETUP_RISE.label(DFFH), "")


def test_a_table_left_out_for_its_own_reason_has_no_rows():
    result = row_result(SETUP_RISE, 50.0, [(40.0, 16.0, "found", "")])
    assert between.rows(DFFH, CORNER, {}, [result]) == []


def test_a_row_of_another_cell_or_table_fails():
    result = row_result(SETUP_RISE, 50.0, [(40.0, 16.0, "found", "")])
    stranger = Result(result.name.replace("setup_rise", "recovery_rise"), "k", result.values, None, False, 1.0)
    with pytest.raises(between.BetweenError, match="no setup or hold table"):
        between.rows(DFFH, CORNER, {SETUP_RISE.label(DFFH): written()}, [stranger])


def judged(cell, table, error, bound=2.0, corner="tt_0p70v_25c"):
    return {"cell": cell, "corner": corner, "table": table, "data_slew_ps": 40.0, "clock_slew_ps": 160.0,
            "table_ps": 10.0 + error, "direct_ps": 10.0, "error_ps": error, "bound_ps": bound,
            "within": abs(error) <= bound, "status": "found", "reason": ""}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_farthest_outside_its_bound_in_both_orders(order):
    # -3 ps against 2 ps lies farther outside than +4 ps against 4.86 ps, though it is smaller
    rows = [judged("A", "t1", -3.0), judged("B", "t2", 4.0, 4.86), judged("C", "t3", 0.5)][::order]
    assert between.worst_row(rows)["cell"] == "A"
    figures = between.summary(rows)["tt_0p70v_25c"]
    assert figures["worst"]["error_ps"] == -3.0
    assert figures["median_ps"] == 3.0 and figures["outside"] == 1 and figures["points"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_misses_name_the_worst_point_of_each_table_in_both_orders(order):
    rows = ([judged("A", "t1", -2.5), judged("A", "t1", 3.5), judged("A", "t2", 1.0)]
            + [judged("A", "t1", 0.0)] * 2 + [judged("A", "t2", 0.0)] * 3)[::order]
    missed = between.misses(rows, {"t1": written(), "t2": written()})
    assert list(missed) == ["t1"]
    assert "error +3.50 ps, bound 2.00 ps" in missed["t1"] and "reads 13.50 ps" in missed["t1"]
    assert "bisection 10.00 ps" in missed["t1"]


def test_summary_counts_points_not_found_and_keeps_corners_apart():
    lost = {**judged("A", "t1", 0.0), "error_ps": None, "bound_ps": None, "within": None, "status": "open"}
    rows = [judged("A", "t1", 1.0), lost, judged("A", "t1", 1.0, corner="ff_0p77v_125c")]
    figures = between.summary(rows)
    assert figures["tt_0p70v_25c"]["not found"] == 1 and figures["tt_0p70v_25c"]["points"] == 2
    assert figures["ff_0p77v_125c"]["not found"] == 0


def test_rows_are_written_and_read_back(tmp_path):
    rows = [judged("A", "t1", -2.5), {**judged("A", "t2", 0.0), "error_ps": None, "bound_ps": None,
                                      "within": None, "status": "error", "direct_ps": None}]
    path = between.write_rows(tmp_path / "between.csv", rows, "pytest")
    back = between.read_rows(path)
    assert [row["within"] for row in back] == [False, None]
    assert back[0]["error_ps"] == -2.5 and back[1]["direct_ps"] is None
    assert path.read_text().startswith("# Generated by pytest (OpenCornerFlops); do not edit.\n")


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="no between-point check"):
        between.read_rows(tmp_path / "none.csv")
    path = between.write_rows(tmp_path / "between.csv", [judged("A", "t1", 1.0)], "pytest")
    text = path.read_text()
    path.write_text(text.replace(",11.0000,", ",eleven,"))
    with pytest.raises(between.BetweenError, match="line 3"):
        between.read_rows(path)
    path.write_text(text.replace(",yes,", ",maybe,"))
    with pytest.raises(between.BetweenError, match="within is 'maybe'"):
        between.read_rows(path)
    path.write_text(text.replace("error_ps", "err_ps"))
    with pytest.raises(between.BetweenError, match="header"):
        between.read_rows(path)


def test_decks_bisect_every_table_at_the_check_slews_as_its_own_rows_do(tmp_path):
    thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library("tt")))
    netlist = characterise.write_netlist(DFFH, tmp_path)
    decks = between.decks(DFFH, CORNER, netlist, thresholds)
    data, clock = between.check_slews(constraints.SLEWS_PS), between.check_slews(constraints.SLEWS_PS)
    assert len(decks) == 4 * len(clock)
    assert all(characterise.deck_kind(deck.name) == "between" for deck in decks)
    assert {between.label_of(DFFH, deck.name) for deck in decks} == {t.label(DFFH) for t in constraints.TABLES}
    # the same job as the table's own row at these slews, under another name
    own = constraints.row_deck(DFFH, CORNER, netlist, thresholds, constraints.TABLES[0], clock[0], data)
    assert decks[0].text == own.text and decks[0].name != own.name
    assert f"data slews {' '.join(f'{s:g}' for s in data)} ps" in decks[0].text


def test_every_cell_of_the_project_names_its_check_rows_back(tmp_path):
    thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library("tt")))
    for cell in specs.read_cells(ROOT / "cells.toml"):
        decks = between.decks(cell, CORNER, characterise.write_netlist(cell, tmp_path), thresholds)
        labels = [between.label_of(cell, deck.name) for deck in decks]
        assert sorted(set(labels)) == sorted(t.label(cell) for t in constraints.tables(cell))
