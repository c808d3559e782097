"""Corner spec and cell list tests"""

from pathlib import Path

import pytest

from ocf import specs

ROOT = Path(__file__).resolve().parents[1]
GOOD = """[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
reference = true
"""


def write(tmp_path, text, name="corners.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reference_spec_reads():
    corners = specs.read_corners(ROOT / "corners" / "reference.toml")
    assert corners == [specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)]


@pytest.mark.parametrize("old, new, message", [
    ('process = "tt"', 'process = "nokit"', "key 'process'"),
    ("vdd = 0.70", 'vdd = "0.70"', "key 'vdd'"),
    ("temp = 25\n", "", "key 'temp' is missing"),
    ("reference = true", 'reference = "yes"', "key 'reference'"),
    ("vdd = 0.70", "vdd = 0.0", "key 'vdd' must be positive"),
])
def test_bad_corner_names_file_and_key(tmp_path, old, new, message):
    path = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(specs.SpecError, match=message) as err:
        specs.read_corners(path)
    assert str(path) in str(err.value)


def test_duplicate_name_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="repeats"):
        specs.read_corners(write(tmp_path, GOOD + "\n" + GOOD))


def test_unparsable_or_missing_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="not valid TOML"):
        specs.read_corners(write(tmp_path, "[[corner]\nname ="))
    with pytest.raises(specs.SpecError, match="not found"):
        specs.read_corners(tmp_path / "nokit.toml")


def test_cell_list_reads_and_checks():
    cells = specs.read_cells(ROOT / "cells.toml")
    assert [c.drive for c in cells] == [1, 2]
    assert [c.active_edge for c in cells] == ["rise", "fall"]


def test_bad_cell_fails(tmp_path):
    text = (ROOT / "cells.toml").read_text().replace('active_edge = "rise"', 'active_edge = "both"')
    with pytest.raises(specs.SpecError, match="active_edge"):
        specs.read_cells(write(tmp_path, text, "cells.toml"))
    with pytest.raises(specs.SpecError, match="unexpected keyword"):
        specs.read_cells(write(tmp_path, text.replace("drive = 1", "drive = 1\nnokit = 3"), "cells.toml"))
