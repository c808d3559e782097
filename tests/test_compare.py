"""Largest table differences between two libraries"""

import math
import re
from pathlib import Path

import pytest

from ocf import compare, liberty
from ocf.specs import read_cells

ROOT = Path(__file__).resolve().parents[1]
CELL = {c.name: c for c in read_cells(ROOT / "cells.toml")}["DFFHQNx1_ASAP7_75t_R"]
LIB = ROOT / "lib" / "tt_0p70v_25c" / f"{CELL.name}.lib"


def edited(text, group, row, column, change):
    """The text with one value of the first table of a group changed by change(value), or dropped for None."""
    start = text.index(f"{group} (")
    values = text.index("values (", start)
    rows = re.compile(r'"([^"]*)"').finditer(text, values)
    for _ in range(row + 1):
        match = next(rows)
    numbers = match.group(1).split(", ")
    if change is None:
        del numbers[column]
    else:
        numbers[column] = f"{change(float(numbers[column])):g}"
    return text[:match.start(1)] + ", ".join(numbers) + text[match.end(1):]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def worst(rows, table):
    return next(row for row in rows if row["table"] == table)


def test_same_library_has_no_difference():
    rows = compare.differences(LIB, LIB, CELL)
    print(f"{len(rows)} tables compared")
    assert len(rows) == 4 + 4
    assert all(row["difference"] == 0 for row in rows)


@pytest.mark.parametrize("first, second", [(1.003, 0.995), (1.006, 0.995)])
def test_largest_difference_is_picked_in_either_order(tmp_path, first, second):
    text = LIB.read_text()
    text = edited(text, "cell_rise", 1, 2, lambda v: v * first)
    text = edited(text, "cell_rise", 5, 6, lambda v: v * second)
    rows = compare.differences(LIB, write(tmp_path, "new.lib", text), CELL)
    row = worst(rows, "cell_rise")
    expected = (first, 10, 2.88) if abs(first - 1) > abs(second - 1) else (second, 160, 46.08)
    print(f"cell_rise: {row['difference']:+.3f}% at ({row['index_1']:g}, {row['index_2']:g})")
    assert row["difference"] == pytest.approx(100 * (expected[0] - 1), abs=2e-3)
    assert (row["index_1"], row["index_2"]) == expected[1:]
    assert compare.worst_by_kind(rows)["delay"]["table"] == "cell_rise"


def test_constraint_difference_is_in_ps(tmp_path):
    text = edited(LIB.read_text(), "rise_constraint", 3, 1, lambda v: v + 0.4)
    row = compare.worst_by_kind(compare.differences(LIB, write(tmp_path, "new.lib", text), CELL))["constraint"]
    print(f"{row['table']}: {row['difference']:+.3f} ps")
    assert row["unit"] == "ps"
    assert row["difference"] == pytest.approx(0.4, abs=1e-6)
    assert (row["index_1"], row["index_2"]) == (80, 20)


def test_slew_and_delay_are_told_apart(tmp_path):
    text = edited(LIB.read_text(), "fall_transition", 0, 0, lambda v: v * 1.02)
    text = edited(text, "cell_fall", 0, 0, lambda v: v * 1.001)
    kinds = compare.worst_by_kind(compare.differences(LIB, write(tmp_path, "new.lib", text), CELL))
    assert kinds["slew"]["table"] == "fall_transition"
    assert kinds["slew"]["difference"] == pytest.approx(2.0, abs=2e-3)
    assert kinds["delay"]["table"] == "cell_fall"
    assert kinds["delay"]["difference"] == pytest.approx(0.1, abs=2e-3)


def test_missing_garbled_or_unlike_libraries_fail(tmp_path):
    text = LIB.read_text()
    with pytest.raises(liberty.LibertyError, match="missing"):
        compare.differences(LIB, tmp_path / "absent.lib", CELL)
    with pytest.raises(liberty.LibertyError, match="cannot be parsed"):
        compare.differences(LIB, write(tmp_path, "garbled.lib", text[:len(text) // 2]), CELL)
    without_hold = re.sub(r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : hold_rising;.*?\n      \}\n", "",
                          text, count=1, flags=re.S)
    assert without_hold != text
    with pytest.raises(compare.CompareError, match="in only one"):
        compare.differences(LIB, write(tmp_path, "nohold.lib", without_hold), CELL)
    moved = text.replace('index_1 ("5, 10, 20, 40, 80, 160, 320");', 'index_1 ("5, 10, 20, 40, 80, 160, 330");', 1)
    with pytest.raises(compare.CompareError, match="index differs"):
        compare.differences(LIB, write(tmp_path, "moved.lib", moved), CELL)
    ragged = edited(text, "cell_rise", 0, 0, None)
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        compare.differences(LIB, write(tmp_path, "ragged.lib", ragged), CELL)
    values = text.index("values (", text.index("cell_rise ("))
    first_row = text.index("\n", values) + 1
    short = text[:first_row] + text[text.index("\n", first_row) + 1:]
    with pytest.raises(liberty.LibertyError, match="not 7x7"):
        compare.differences(LIB, write(tmp_path, "short.lib", short), CELL)
    hold = text.index("timing_type : hold_rising;")
    hold_group = text[text.rindex("      timing () {", 0, hold):text.index("\n      }\n", hold) + 9]
    with pytest.raises(liberty.LibertyError, match="two hold_rising"):
        compare.differences(LIB, write(tmp_path, "twice.lib", text.replace(hold_group, hold_group * 2, 1)), CELL)
    with pytest.raises(compare.CompareError, match="not finite"):
        compare.differences(write(tmp_path, "nan.lib", edited(text, "cell_fall", 3, 3, lambda v: math.nan)), LIB, CELL)
