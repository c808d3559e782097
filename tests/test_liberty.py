"""Liberty writer tests"""

import gzip

import pytest
from liberty.parser import parse_liberty

from ocf import liberty, timing
from ocf.specs import Cell, Corner

CORNER = Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
DFFH = Cell("DFFHQNx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1)
DFFL = Cell("DFFLQNx2_ASAP7_75t_R", "flip-flop", "CLK", "fall", "D", "QN", True, 2)
CAPS = {pin: {"capacitance": 0.5, "rise_capacitance": 0.49, "fall_capacitance": 0.5} for pin in ("CLK", "D")}


def header():
    return liberty.read_header(liberty.shipped_seq_library("tt"))


def arc(cell):
    slews = list(timing.SLEWS_PS)
    loads = list(timing.loads_ff(cell.drive))
    table = [[10.0 + i + 0.5 * j for j in range(7)] for i in range(7)]
    return {"slews": slews, "loads": loads, **{name: table for name in liberty.TABLES}}


def write(tmp_path, cell):
    text = liberty.library_text(CORNER, header(), [
        liberty.cell_text(cell, 0.3, CAPS, timing.loads_ff(cell.drive), arc(cell))], "pytest")
    path = tmp_path / f"{cell.name}.lib"
    path.write_text(text)
    return path


def test_header_is_read_from_the_shipped_library():
    values = header()
    assert values["time_unit"] == "1ps"
    assert values["capacitive_load_unit"] == ("1", "ff")
    assert values["input_threshold_pct_rise"] == "50"
    assert values["slew_lower_threshold_pct_fall"] == "10"
    assert values["slew_upper_threshold_pct_rise"] == "90"


def test_compressed_header_is_read(tmp_path):
    source = liberty.shipped_seq_library("tt")
    packed = tmp_path / "asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib.gz"
    packed.write_bytes(gzip.compress(source.read_bytes()))
    assert liberty.read_header(packed) == header()


def test_header_missing_attribute_fails(tmp_path):
    text = liberty.shipped_seq_library("tt").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("slew_derate_from_library", "slew_derate_nokit", 1))
    with pytest.raises(liberty.LibertyError, match="slew_derate_from_library"):
        liberty.read_header(broken)


def test_garbled_or_missing_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib.gz"
    garbled.write_bytes(b"not gzip at all")
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.read_header(garbled)
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.read_header(tmp_path / "nokit.lib")
    with pytest.raises(liberty.LibertyError, match="found 0"):
        liberty.shipped_seq_library("tt", lib_dir=tmp_path)


def test_written_cell_reads_back(tmp_path):
    library = parse_liberty(write(tmp_path, DFFH).read_text())
    cell = library.get_group("cell", "DFFHQNx1_ASAP7_75t_R")
    ff = cell.get_groups("ff")[0]
    assert ff["clocked_on"] == "CLK"
    assert ff["next_state"] == "D"
    qn = cell.get_group("pin", "QN")
    assert qn["function"] == "IQN"
    timing_group = qn.get_groups("timing")[0]
    assert timing_group["timing_type"] == "rising_edge"
    assert timing_group["related_pin"] == "CLK"
    assert float(library["nom_voltage"]) == pytest.approx(0.70)
    assert [g.args[0] for g in cell.get_groups("pg_pin")] == ["VDD", "VSS"]


def test_falling_edge_cell(tmp_path):
    library = parse_liberty(write(tmp_path, DFFL).read_text())
    cell = library.get_group("cell", "DFFLQNx2_ASAP7_75t_R")
    assert cell.get_groups("ff")[0]["clocked_on"] == "!CLK"
    assert cell.get_group("pin", "QN").get_groups("timing")[0]["timing_type"] == "falling_edge"


def test_x2_cell_load_index(tmp_path):
    library = parse_liberty(write(tmp_path, DFFL).read_text())
    qn = library.get_group("cell", "DFFLQNx2_ASAP7_75t_R").get_group("pin", "QN")
    assert float(qn["max_capacitance"]) == pytest.approx(92.16)
    index = qn.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("index_2")[0]
    assert list(index) == pytest.approx([1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16])


def test_missing_capacitance_fails():
    with pytest.raises(liberty.LibertyError, match="pin D"):
        liberty.cell_text(DFFH, 0.3, {"CLK": CAPS["CLK"]}, timing.loads_ff(1), arc(DFFH))


def test_merge_keeps_both_cells(tmp_path):
    out = tmp_path / "merged.lib"
    liberty.merge([write(tmp_path, DFFH), write(tmp_path, DFFL)], out, CORNER.name, "pytest")
    library = parse_liberty(out.read_text())
    names = [g.args[0] for g in library.get_groups("cell")]
    assert names == ["DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R"]


def test_merge_refuses_different_headers(tmp_path):
    first = write(tmp_path, DFFH)
    second = write(tmp_path, DFFL)
    second.write_text(second.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.77;"))
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([first, second], tmp_path / "merged.lib", CORNER.name, "pytest")


def test_merge_refuses_a_foreign_file(tmp_path):
    foreign = tmp_path / "nokit.lib"
    foreign.write_text("library (nokit) { }\n")
    with pytest.raises(liberty.LibertyError, match="not a one-cell library"):
        liberty.merge([foreign], tmp_path / "merged.lib", CORNER.name, "pytest")
