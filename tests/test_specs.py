"""Corner spec and cell list tests"""

import dataclasses
import gzip
import os
import re
from pathlib import Path

import pytest

from ocf import cli, specs

ROOT = Path(__file__).resolve().parents[1]
GOOD = """[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
reference = false
"""
SHIPPED_SS = """[[corner]]
name = "ss_0p63v_100c"
process = "ss"
vdd = 0.63
temp = 100
"""
SS_KIT_FILE = "asap7sc7p5t_SEQ_RVT_SS_nldm_nokit.lib.gz"


def write(tmp_path, text, name="corners.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def liberty_head(vdd, temp, extra=""):
    return (f"library (nokit) {{\n  nom_temperature : {temp};\n  nom_voltage : {vdd};\n{extra}"
            "  cell (nokit) {\n  }\n}\n")


def fake_kit(tmp_path):
    """A lib folder shipping ss 0.63 V 100 C compressed, ff 0.77 V 0 C plain and a RAM model at tt."""
    folder = tmp_path / "lib"
    (folder / "NLDM").mkdir(parents=True)
    (folder / "NLDM" / SS_KIT_FILE).write_bytes(gzip.compress(liberty_head(0.63, 100).encode()))
    (folder / "NLDM" / "asap7sc7p5t_SEQ_RVT_FF_nldm_nokit.lib").write_text(liberty_head(0.77, 0))
    (folder / "NLDM" / "fakeram_nokit.lib").write_text(
        liberty_head(0.7, 25, "  default_operating_conditions : tt_1.0_25.0;\n"))
    return folder


@pytest.fixture(scope="module")
def kit_shipped():
    shipped = specs.shipped_corners()
    print(f"{len(shipped)} shipped libraries in the kit")
    return shipped


def test_reference_spec_reads():
    corners = specs.read_corners(ROOT / "corners" / "reference.toml")
    assert corners == [specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)]


@pytest.mark.parametrize("old, new, message", [
    ('name = "tt_0p70v_25c"\n', "", "key 'name' is missing"),
    ('process = "tt"\n', "", "key 'process' is missing"),
    ("vdd = 0.70\n", "", "key 'vdd' is missing"),
    ("temp = 25\n", "", "key 'temp' is missing"),
    ('process = "tt"', 'process = "nokit"', "key 'process' is 'nokit'"),
    ("vdd = 0.70", 'vdd = "0.70"', "key 'vdd'"),
    ("temp = 25", "temp = true", "key 'temp'"),
    ('name = "tt_0p70v_25c"', "name = 7", "key 'name'"),
    ("reference = false", 'reference = "yes"', "key 'reference'"),
    ("reference = false", "reference = true", "key 'reference' is allowed only in"),
    ("vdd = 0.70", "vdd = 0.0", "key 'vdd' must be positive"),
    ("temp = 25\n", "tmep = 25\n", r"key 'temp' is missing \(the table has 'tmep'\)"),
    ("temp = 25\n", "temp = 25\ntmep = 25\n", "unknown key 'tmep', not one of name, process, vdd, temp, reference"),
    ("vdd = 0.70", "vdd = 0.60", "key 'name' is 'tt_0p70v_25c', but its process, vdd and temp make it 'tt_0p60v_25c'"),
    ("temp = 25", "temp = -40", "make it 'tt_0p70v_m40c'"),
    ('process = "tt"', 'process = "ss"', "make it 'ss_0p70v_25c'"),
])
def test_bad_corner_names_file_and_key(tmp_path, old, new, message):
    path = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(specs.SpecError, match=message) as err:
        specs.read_corners(path)
    print(err.value)
    assert str(path) in str(err.value)


def test_reference_is_read_from_the_reference_spec_only(tmp_path, monkeypatch):
    path = write(tmp_path, GOOD.replace("reference = false", "reference = true"), "reference.toml")
    with pytest.raises(specs.SpecError, match="allowed only in"):
        specs.read_corners(path)
    monkeypatch.setattr(specs, "REFERENCE_SPEC", path)
    assert specs.read_corners(path)[0].reference


def test_corner_that_is_not_a_table_names_file(tmp_path):
    path = write(tmp_path, "corner = [1]\n")
    with pytest.raises(specs.SpecError) as err:
        specs.read_corners(path)
    assert str(path) in str(err.value)


def test_duplicate_name_fails(tmp_path):
    path = write(tmp_path, GOOD + "\n" + GOOD)
    with pytest.raises(specs.SpecError, match="key 'name' repeats 'tt_0p70v_25c'") as err:
        specs.read_corners(path)
    assert str(path) in str(err.value)


def test_duplicate_name_across_files_fails(tmp_path):
    first = write(tmp_path, GOOD, "first.toml")
    second = write(tmp_path, GOOD.replace("reference = false", ""), "second.toml")
    with pytest.raises(specs.SpecError, match="key 'name' repeats 'tt_0p70v_25c'") as err:
        specs.read_corner_files([first, second])
    print(err.value)
    assert str(second) in str(err.value) and str(first) in str(err.value)


def test_unparsable_or_missing_file_fails(tmp_path):
    path = write(tmp_path, "[[corner]\nname =")
    with pytest.raises(specs.SpecError, match="not valid TOML") as err:
        specs.read_corners(path)
    assert str(path) in str(err.value)
    with pytest.raises(specs.SpecError, match="not found"):
        specs.read_corners(tmp_path / "nokit.toml")


def test_fake_kit_is_read(tmp_path):
    folder = fake_kit(tmp_path)
    found = {(s.process, s.vdd, s.temp, s.path.name) for s in specs.shipped_corners(folder)}
    assert found == {("ss", 0.63, 100.0, SS_KIT_FILE), ("ff", 0.77, 0.0, "asap7sc7p5t_SEQ_RVT_FF_nldm_nokit.lib"),
                     ("tt", 0.7, 25.0, "fakeram_nokit.lib")}


@pytest.mark.parametrize("vdd, temp", [(0.6309, 100), (0.6291, 100), (0.63, 100.4), (0.63, 99.6)])
def test_guard_refuses_a_near_corner(tmp_path, vdd, temp):
    shipped = specs.shipped_corners(fake_kit(tmp_path))
    spec = tmp_path / "corners.toml"
    with pytest.raises(specs.SpecError, match="shipped by the kit") as err:
        specs.check_shipped([specs.Corner("ss_near", "ss", vdd, temp)], shipped, [spec])
    print(err.value)
    assert str(tmp_path / "lib" / "NLDM" / SS_KIT_FILE) in str(err.value)
    assert str(spec) in str(err.value)


@pytest.mark.parametrize("vdd, temp", [(0.6311, 100), (0.6289, 100), (0.63, 100.6), (0.63, 99.4)])
def test_guard_accepts_a_corner_past_the_limits(tmp_path, vdd, temp):
    shipped = specs.shipped_corners(fake_kit(tmp_path))
    specs.check_shipped([specs.Corner("ss_apart", "ss", vdd, temp)], shipped, ["corners.toml"])
    print(f"ss {vdd} V {temp} C accepted")


def test_other_process_at_a_shipped_supply_and_temperature_passes(tmp_path):
    shipped = specs.shipped_corners(fake_kit(tmp_path))
    specs.check_shipped([specs.Corner("tt_0p63v_100c", "tt", 0.63, 100.0),
                         specs.Corner("ss_0p77v_0c", "ss", 0.77, 0.0)], shipped, ["corners.toml"])


def test_reference_must_be_shipped(tmp_path):
    shipped = specs.shipped_corners(fake_kit(tmp_path))
    specs.check_shipped([specs.Corner("ss_0p63v_100c", "ss", 0.63, 100.0, True)], shipped, ["corners.toml"])
    with pytest.raises(specs.SpecError, match="'ss_0p63v_125c' has key 'reference' set") as err:
        specs.check_shipped([specs.Corner("ss_0p63v_125c", "ss", 0.63, 125.0, True)], shipped, ["corners.toml"])
    print(err.value)


def truncated_gzip():
    return gzip.compress(liberty_head(0.7, 25).encode(), mtime=0)[:20]


@pytest.mark.parametrize("name, content, message", [
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib", None, "missing"),
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib.gz", b"not gzip at all", "cannot be read"),
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib.gz", truncated_gzip(), "cannot be read"),
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib", b"nokit\n", "no library group"),
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib", b"library (nokit) {\n  nom_temperature : 25;\n}\n",
     "no nom_voltage"),
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_nokit.lib", liberty_head("0.7V", 25).encode(), "nom_voltage '0.7V' is not a number"),
], ids=["broken_link", "not_gzip", "truncated_gzip", "no_library", "no_nom_voltage", "garbled_nom_voltage"])
def test_bad_shipped_library_fails(tmp_path, name, content, message):
    folder = fake_kit(tmp_path)
    path = folder / "NLDM" / name
    if content is None:
        os.symlink(tmp_path / "nokit.lib", path)
    else:
        path.write_bytes(content)
    with pytest.raises(specs.SpecError, match=message) as err:
        specs.shipped_corners(folder)
    print(err.value)
    assert str(path) in str(err.value)


def test_empty_or_missing_lib_folder_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no shipped Liberty files"):
        specs.shipped_corners(tmp_path)
    with pytest.raises(specs.SpecError, match="not found"):
        specs.shipped_corners(tmp_path / "nokit")


def test_kit_ships_three_corners(kit_shipped):
    found = {(s.process, s.vdd, s.temp) for s in kit_shipped}
    assert found == {("tt", 0.7, 25.0), ("ff", 0.77, 0.0), ("ss", 0.63, 100.0)}


def test_kit_corner_is_refused(tmp_path, kit_shipped):
    spec = write(tmp_path, SHIPPED_SS)
    with pytest.raises(specs.SpecError, match="is shipped by the kit") as err:
        specs.check_shipped(specs.read_corners(spec), kit_shipped, [spec])
    print(err.value)
    assert any(str(s.path) in str(err.value) for s in kit_shipped if s.process == "ss")


def test_project_specs_pass_the_guard(kit_shipped):
    paths = [ROOT / "corners" / "reference.toml", ROOT / "corners" / "default.toml"]
    corners = specs.read_corner_files(paths)
    specs.check_shipped(corners, kit_shipped, paths)
    print(f"{len(corners)} corners pass")


@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (125.0, False), (-40.1, True), (125.1, True)])
def test_extrapolated_temperature(temp, flagged):
    assert specs.extrapolated(specs.Corner("tt_0p70v", "tt", 0.70, temp)) is flagged


def test_characterise_refuses_a_shipped_corner(tmp_path, capsys, monkeypatch, kit_shipped):
    spec = write(tmp_path, SHIPPED_SS)
    build = tmp_path / "b"

    # stop short of ngspice should the guard let the corner through
    monkeypatch.setattr(cli.characterise, "characterise", lambda *args: pytest.fail("shipped corner let through"))
    code = cli.main(["--build", str(build), "characterise", "--cells", str(ROOT / "cells.toml"),
                     "--corners", str(spec)])
    message = capsys.readouterr().err
    print(message.strip())
    assert code != 0
    assert re.search(r"corner 'ss_0p63v_100c' .* is shipped by the kit in ", message)
    assert any(str(s.path) in message for s in kit_shipped if s.process == "ss")
    assert not build.exists()


def test_cell_list_reads_and_checks():
    cells = specs.read_cells(ROOT / "cells.toml")
    assert [c.name for c in cells] == ["DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
                                       "DLLx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]
    assert [c.kind for c in cells] == ["flip-flop", "flip-flop", "latch", "latch", "clock-gate", "flip-flop"]
    assert [c.drive for c in cells] == [1, 2, 1, 2, 2, 1]
    assert [c.active_edge for c in cells] == ["rise", "fall", "rise", "fall", "rise", "rise"]
    assert [c.output for c in cells] == ["QN", "QN", "Q", "Q", "GCLK", "QN"]
    assert [c.output_inverted for c in cells] == [True, True, False, False, False, True]
    assert [c.constrained for c in cells[:4]] == [()] * 4
    assert cells[4].constrained == (specs.Constrained("ENA", (("SE", 0),)), specs.Constrained("SE", (("ENA", 0),)))
    assert cells[5].inputs == ("CLK", "D", "SI", "SE")
    assert [entry.pin for entry in cells[5].constrained] == ["D", "D", "SI", "SI", "SE", "SE"]
    # each entry names its when's condition as the kit's library does
    assert [entry.sdf_cond for entry in cells[4].constrained] == ["~SE", "~ENA"]
    assert [entry.sdf_cond for entry in cells[5].constrained] == [f"adacond{k}" for k in (1, 0, 5, 4, 3, 2)]
    print(", ".join(f"{c.name} {c.kind}" for c in cells))


def test_bad_cell_fails(tmp_path):
    text = (ROOT / "cells.toml").read_text().replace('active_edge = "rise"', 'active_edge = "both"')
    with pytest.raises(specs.SpecError, match="active_edge"):
        specs.read_cells(write(tmp_path, text, "cells.toml"))
    with pytest.raises(specs.SpecError, match="unexpected keyword"):
        specs.read_cells(write(tmp_path, text.replace("drive = 1", "drive = 1\nnokit = 3"), "cells.toml"))


# constrained pins

FLOP_STORAGE = 'storage = {MH = "master", MS = "master", SH = "slave", SS = "slave"}\n'
FLOP = """[[cell]]
name = "DFFHQNx1_ASAP7_75t_R"
kind = "flip-flop"
storage = {MH = "master", MS = "master", SH = "slave", SS = "slave"}
clock = "CLK"
active_edge = "rise"
data = "D"
output = "QN"
output_inverted = true
drive = 1
"""
GATE = """[[cell]]
name = "ICGx2_ASAP7_75t_R"
kind = "clock-gate"
storage = {MH = "latch", MS = "latch"}
clock = "CLK"
active_edge = "rise"
data = "ENA"
output = "GCLK"
output_inverted = false
drive = 2
constrained = [{pin = "ENA", held = {SE = 0}}, {pin = "SE", held = {ENA = 0}}]
"""
GATE_LIST = 'constrained = [{pin = "ENA", held = {SE = 0}}, {pin = "SE", held = {ENA = 0}}]'


def test_constrained_pins_are_read(tmp_path):
    flop, gate = specs.read_cells(write(tmp_path, FLOP + "\n" + GATE, "cells.toml"))
    assert gate.constrained_pins == (specs.Constrained("ENA", (("SE", 0),)), specs.Constrained("SE", (("ENA", 0),)))
    assert gate.inputs == ("CLK", "ENA", "SE")
    assert gate.held("ENA") == {"SE": 0} and gate.held("SE") == {"ENA": 0}
    assert flop.constrained == () and flop.constrained_pins == (specs.Constrained("D"),)
    assert flop.inputs == ("CLK", "D") and flop.held("D") == {}
    print(f"{gate.name}: inputs {' '.join(gate.inputs)}, ENA held {gate.held('ENA')}, SE held {gate.held('SE')}")


@pytest.mark.parametrize("old, new, message", [
    ("held = {SE = 0}", "held = {SE = 2}", "'held' maps pins to 0 or 1"),
    ("held = {SE = 0}", "held = {SE = true}", "'held' maps pins to 0 or 1"),
    ("held = {SE = 0}", 'held = {SE = "L"}', "'held' maps pins to 0 or 1"),
    ("held = {SE = 0}", "held = 0", "'held' maps pins to 0 or 1"),
    ("held = {SE = 0}", "held = {D = 0}", "'held' may name only the other constrained pins"),
    ("held = {SE = 0}", "held = {CLK = 0}", "'held' may name only the other constrained pins"),
    ("held = {SE = 0}", "held = {ENA = 1}", "'held' may name only the other constrained pins"),
    ('pin = "SE"', 'pin = "ENA"', "'held' may name only the other constrained pins"),
    (GATE_LIST, 'constrained = [{pin = "ENA", held = {SE = 0}}, {pin = "ENA", held = {SE = 0}}]',
     "a pin is named twice"),
    ('pin = "SE"', 'pin = "CLK"', "a pin is named twice"),
    ('pin = "SE"', 'pin = "GCLK"', "a pin is named twice"),
    ('kind = "clock-gate"', 'kind = "icg"', "key 'kind' must be one of flip-flop, latch, clock-gate"),
    (GATE_LIST, 'constrained = "ENA"', "key 'constrained' must be a list of tables"),
    (GATE_LIST, 'constrained = {pin = "ENA"}', "key 'constrained' must be a list of tables"),
    (GATE_LIST, 'constrained = ["ENA", "SE"]', "key 'constrained' takes tables of pin, held and sdf_cond"),
    (GATE_LIST, 'constrained = [{pin = "ENA", hold = {SE = 0}}]',
     "key 'constrained' takes tables of pin, held and sdf_cond"),
    ("held = {SE = 0}}", 'held = {SE = 0}, sdf_cond = "a;b"}', "'sdf_cond' must be an SDF condition"),
    ("held = {SE = 0}}", 'held = {SE = 0}, sdf_cond = "~ SE\\""}', "'sdf_cond' must be an SDF condition"),
    ("held = {SE = 0}}", 'held = {SE = 0}, sdf_cond = " "}', "'sdf_cond' must be an SDF condition"),
    ("held = {SE = 0}}", 'held = {SE = 0}, sdf_cond = 1}', "'sdf_cond' must be an SDF condition"),
    (GATE_LIST, 'constrained = [{pin = "ENA", held = {SE = 0}, sdf_cond = "c0"}, '
                '{pin = "SE", held = {ENA = 0}, sdf_cond = "c0"}]', "'sdf_cond' c0 names both '!SE' and '!ENA'"),
], ids=["level_2", "level_true", "level_string", "held_not_table", "held_unknown_pin", "held_clock", "held_itself",
        "pin_twice", "entry_twice", "pin_is_clock", "pin_is_output", "unknown_kind", "string", "table",
        "list_of_strings", "unknown_key", "sdf_semicolon", "sdf_quote", "sdf_blank", "sdf_number", "sdf_twice"])
def test_bad_constrained_entry_names_file_and_cell(tmp_path, old, new, message):
    assert old in GATE
    path = write(tmp_path, FLOP + "\n" + GATE.replace(old, new), "cells.toml")
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.read_cells(path)
    print(err.value)
    # the reader names a cell by its place in the list, the clock gate being the second
    assert str(err.value).startswith(f"{path}: cell 2")


def test_sdf_cond_needs_a_when(tmp_path):
    # a cell with one constrained entry writes no when, so an sdf_cond would pair with nothing
    text = FLOP.rstrip("\n") + '\nconstrained = [{pin = "D", sdf_cond = "c0"}]\n'
    with pytest.raises(specs.SpecError, match="'sdf_cond' names the condition of a when") as err:
        specs.read_cells(write(tmp_path, text, "cells.toml"))
    print(err.value)


def test_sdf_cond_is_not_part_of_the_entry():
    assert specs.Constrained("ENA", (("SE", 0),), "~SE") == specs.Constrained("ENA", (("SE", 0),))


def test_constrained_list_without_the_data_pin_fails(tmp_path):
    path = write(tmp_path, GATE.replace(GATE_LIST, 'constrained = [{pin = "SE"}]'), "cells.toml")
    with pytest.raises(specs.SpecError, match="cell 1") as err:
        cell, = specs.read_cells(path)
        print(f"accepted with inputs {cell.inputs}")
    print(err.value)


@pytest.mark.parametrize("name, edge, inputs", [
    ("DFFHQNx1_ASAP7_75t_R", "rise", ("CLK", "D")), ("DFFLQNx2_ASAP7_75t_R", "fall", ("CLK", "D")),
    ("DHLx1_ASAP7_75t_R", "fall", ("CLK", "D")), ("DLLx2_ASAP7_75t_R", "rise", ("CLK", "D")),
    ("ICGx2_ASAP7_75t_R", "rise", ("CLK", "ENA", "SE")), ("SDFHx1_ASAP7_75t_R", "rise", ("CLK", "D", "SI", "SE"))])
def test_constraint_edge_and_inputs(name, edge, inputs):
    cell, = [c for c in specs.read_cells(ROOT / "cells.toml") if c.name == name]
    assert cell.constraint_edge == edge
    assert cell.inputs == inputs
    print(f"{name}: {cell.kind} opening on {cell.active_edge}, setup and hold on {edge}, inputs {' '.join(inputs)}")


# logic expressions and the scan flop

@pytest.mark.parametrize("expression, levels, value", [
    ("A & B", {"A": 1, "B": 1}, 1),
    ("A * B", {"A": 1, "B": 0}, 0),
    ("A | B", {"A": 0, "B": 1}, 1),
    ("A + B", {"A": 0, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 0, "B": 1}, 1),
    ("!A", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A''", {"A": 1}, 1),
    ("(A | B)'", {"A": 0, "B": 0}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A !B", {"A": 1, "B": 0}, 1),
    ("A & B | C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A | B C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!(A & B)", {"A": 1, "B": 1}, 0),
    ("A&!B", {"A": 1, "B": 0}, 1),
    ("A & 1", {"A": 1}, 1),
    ("0 | A", {"A": 0}, 0),
    ("(SE & SI) | (!SE & D)", {"SE": 1, "SI": 0, "D": 1}, 0),
    ("(SE & SI) | (!SE & D)", {"SE": 0, "SI": 0, "D": 1}, 1),
], ids=["and", "star", "or", "plus", "xor_equal", "xor_unequal", "not", "quote", "two_quotes", "quoted_group",
        "juxtaposed", "juxtaposed_low", "juxtaposed_not", "and_before_or", "or_after_and", "juxtaposed_before_or",
        "parentheses", "not_group", "no_spaces", "constant_1", "constant_0", "scan_shift", "scan_capture"])
def test_logic_value(expression, levels, value):
    assert specs.logic_value(expression, levels) == value
    print(f"{expression} at {levels}: {value}")


# Liberty binds XOR tighter than AND and OR, and OpenSTA reads "A & B ^ C" as A*(B^C)
@pytest.mark.parametrize("expression, levels, value", [
    ("A & B ^ C", {"A": 0, "B": 0, "C": 1}, 0),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),
], ids=["and_xor", "or_xor", "xor_and"])
def test_logic_value_binds_xor_before_and(expression, levels, value):
    assert specs.logic_value(expression, levels) == value


@pytest.mark.parametrize("expression, message", [
    ("A & Q", "pin Q has no level"),
    ("(A & B", "no closing parenthesis"),
    ("A & $", "unexpected $"),
    ("A)", "unexpected )"),
    ("A &", "unexpected end"),
    ("", "unexpected end"),
], ids=["unknown_pin", "unclosed", "garbled", "unopened", "dangling", "empty"])
def test_bad_logic_expression_fails(expression, message):
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.logic_value(expression, {"A": 1, "B": 0})
    print(err.value)
    assert f"'{expression}'" in str(err.value)


def listed(name):
    cell, = [c for c in specs.read_cells(ROOT / "cells.toml") if c.name == name]
    return cell


# each entry of the scan flop: stored state at pin levels 0 and 1, when condition and table name
SCAN_ENTRIES = [
    (specs.Constrained("D", (("SE", 0), ("SI", 0))), (0, 1), "!SE & !SI", "D_SE0_SI0"),
    (specs.Constrained("D", (("SE", 0), ("SI", 1))), (0, 1), "!SE & SI", "D_SE0_SI1"),
    (specs.Constrained("SI", (("D", 0), ("SE", 1))), (0, 1), "!D & SE", "SI_D0_SE1"),
    (specs.Constrained("SI", (("D", 1), ("SE", 1))), (0, 1), "D & SE", "SI_D1_SE1"),
    (specs.Constrained("SE", (("D", 0), ("SI", 1))), (0, 1), "!D & SI", "SE_D0_SI1"),
    (specs.Constrained("SE", (("D", 1), ("SI", 0))), (1, 0), "D & !SI", "SE_D1_SI0"),
]


def test_scan_flop_entries_store_when_and_label():
    scan = listed("SDFHx1_ASAP7_75t_R")
    assert scan.next_state == scan.state_function == "(SE & SI) | (!SE & D)"
    assert scan.constrained == tuple(entry for entry, _, _, _ in SCAN_ENTRIES)
    for entry, stored, when, label in SCAN_ENTRIES:
        assert (scan.stored(entry, 0), scan.stored(entry, 1)) == stored, entry
        assert scan.when(entry) == when, entry
        assert scan.pin_label(entry) == label, entry
        print(f"{label}: stores {stored[0]} at 0 and {stored[1]} at 1, when {when}")


def test_when_and_label_of_the_gate_and_a_plain_flop():
    gate, flop = listed("ICGx2_ASAP7_75t_R"), listed("DFFHQNx1_ASAP7_75t_R")
    assert gate.state_function == "ENA | SE" and flop.state_function == "D"
    assert [gate.when(entry) for entry in gate.constrained_pins] == ["!SE", "!ENA"]
    assert [gate.pin_label(entry) for entry in gate.constrained_pins] == ["ENA", "SE"]
    entry, = flop.constrained_pins
    assert flop.when(entry) is None and flop.pin_label(entry) == "D"
    assert (flop.stored(entry, 0), flop.stored(entry, 1)) == (0, 1)


SCAN = """[[cell]]
name = "SDFHx1_ASAP7_75t_R"
kind = "flip-flop"
storage = {MH = "master", MS = "master", SH = "slave", SS = "slave"}
clock = "CLK"
active_edge = "rise"
data = "D"
output = "QN"
output_inverted = true
drive = 1
next_state = "(SE & SI) | (!SE & D)"
constrained = [{pin = "D", held = {SE = 0, SI = 0}, sdf_cond = "adacond1"},
               {pin = "D", held = {SE = 0, SI = 1}, sdf_cond = "adacond0"},
               {pin = "SI", held = {SE = 1, D = 0}, sdf_cond = "adacond5"},
               {pin = "SI", held = {SE = 1, D = 1}, sdf_cond = "adacond4"},
               {pin = "SE", held = {D = 0, SI = 1}, sdf_cond = "adacond3"},
               {pin = "SE", held = {D = 1, SI = 0}, sdf_cond = "adacond2"}]
"""
SCAN_STATE = 'next_state = "(SE & SI) | (!SE & D)"'
SCAN_KIND = 'kind = "flip-flop"\n' + FLOP_STORAGE


def test_scan_flop_reads_as_listed(tmp_path):
    flop, scan = specs.read_cells(write(tmp_path, FLOP + "\n" + SCAN, "cells.toml"))
    # the listed cell also sets its own options at one corner, which the test's copy leaves out
    assert scan == dataclasses.replace(listed("SDFHx1_ASAP7_75t_R"), options=())
    assert flop.next_state == ""


@pytest.mark.parametrize("text, old, new, message", [
    (SCAN, SCAN_KIND, 'kind = "latch"\nstorage = {MH = "latch"}\n', "key 'next_state' is for a flip-flop only"),
    (SCAN, SCAN_STATE, "next_state = 1", "key 'next_state' must be a string"),
    (SCAN, "{pin = \"SE\", held = {D = 1, SI = 0}", "{pin = \"SE\", held = {D = 1, SI = 1}",
     "key 'next_state': pin SE does not change the stored state (SE & SI) | (!SE & D) with {'D': 1, 'SI': 1} held"),
    (SCAN, SCAN_STATE, 'next_state = "(SE & SI) | (!SE & DN)"', "key 'next_state': expression "
     "'(SE & SI) | (!SE & DN)': pin DN has no level"),
    (SCAN, SCAN_STATE, 'next_state = "(SE & SI) | (!SE & D"', "no closing parenthesis"),
    (SCAN, SCAN_STATE + "\n", "", "key 'constrained': pin SI does not change the stored state D"),
    (GATE, "held = {ENA = 0}", "held = {ENA = 1}", "key 'constrained': pin SE does not change the stored state "
     "ENA | SE"),
], ids=["latch", "not_string", "pin_without_effect", "unknown_pin", "unclosed", "missing", "gate_without_effect"])
def test_bad_next_state_names_file_and_cell(tmp_path, text, old, new, message):
    assert old in text
    path = write(tmp_path, FLOP + "\n" + text.replace(old, new), "cells.toml")
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.read_cells(path)
    print(err.value)
    assert str(err.value).startswith(f"{path}: cell 2")


def test_two_entries_of_a_pin_under_one_condition_fail(tmp_path):
    # two entries of D with the same held levels in another order read alike
    old = '{pin = "D", held = {SE = 0, SI = 0}, sdf_cond = "adacond1"}'
    assert old in SCAN
    text = SCAN.replace(old, old + ', {pin = "D", held = {SI = 0, SE = 0}}')
    with pytest.raises(specs.SpecError, match="a pin is named twice"):
        specs.read_cells(write(tmp_path, FLOP + "\n" + text, "cells.toml"))


def test_same_condition_compares_logic_not_text():
    pins = ("D", "SI", "SE")
    assert specs.same_condition("!D & SI", "SI*!D", pins)
    assert not specs.same_condition("!D & SI", "D & !SI", pins)
    assert specs.same_condition("", "", pins) and not specs.same_condition("", "SE", pins)
    assert not specs.same_condition("SE", "", pins)


def test_the_when_of_an_entry_names_every_held_input():
    # D measured with SI low and again with SI high get two conditions, so both tables can be written
    text = SCAN.replace('{pin = "D", held = {SE = 0, SI = 0}}',
                        '{pin = "D", held = {SE = 0, SI = 0}}, {pin = "D", held = {SE = 0, SI = 1}}')
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        _, scan = specs.read_cells(write(Path(folder), FLOP + "\n" + text, "cells.toml"))
    assert [scan.when(entry) for entry in scan.constrained_pins if entry.pin == "D"] == ["!SE & !SI", "!SE & SI"]


# storage nodes and their latches

def test_storage_nodes_are_read_in_order():
    assert listed("DFFHQNx1_ASAP7_75t_R").storage == (("MH", "master"), ("MS", "master"), ("SH", "slave"),
                                                       ("SS", "slave"))
    assert listed("DHLx1_ASAP7_75t_R").storage_nodes == ("MH", "net088")
    assert listed("ICGx2_ASAP7_75t_R").storage_nodes == ("MH", "MS")


@pytest.mark.parametrize("old, new, place, message", [
    ('storage = {MH = "latch", net085 = "latch"}\n', "", 4, "key 'storage' must map each storage node to its latch"),
    ('{MH = "latch", net085 = "latch"}', '"MH"', 4, "key 'storage' must map each storage node to its latch"),
    ('{MH = "latch", net085 = "latch"}', "{}", 4, "key 'storage' must map each storage node to its latch"),
    ('MS = "master", SH', 'MS = "latch", SH', 1, "node MS has latch 'latch', not one of master, slave"),
    ('MS = "master", SH', 'MS = "Master", SH', 1, "node MS has latch 'Master', not one of master, slave"),
    ('{MH = "latch", net088', '{MH = "master", net088', 3, "node MH has latch 'master', not one of latch"),
    ('{MH = "latch", MS = "latch"}', '{MH = "latch", MS = "slave"}', 5, "node MS has latch 'slave', not one of latch"),
], ids=["missing", "not_table", "empty", "flop_latch", "flop_capital", "latch_master", "gate_slave"])
def test_bad_storage_names_file_and_cell(tmp_path, old, new, place, message):
    text = (ROOT / "cells.toml").read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1), "cells.toml")
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.read_cells(path)
    print(err.value)
    assert str(err.value).startswith(f"{path}: cell {place}, key 'storage'")


# the clock level that makes each latch opaque: a master and the clock gate's latch after the active edge, a
# slave and a latch cell before it
HOLDING = {
    "DFFHQNx1_ASAP7_75t_R": {"MH": 1, "MS": 1, "SH": 0, "SS": 0},
    "DFFLQNx2_ASAP7_75t_R": {"MH": 0, "MS": 0, "SH": 1, "SS": 1},
    "DHLx1_ASAP7_75t_R": {"MH": 0, "net088": 0},
    "DLLx2_ASAP7_75t_R": {"MH": 1, "net085": 1},
    "ICGx2_ASAP7_75t_R": {"MH": 1, "MS": 1},
    "SDFHx1_ASAP7_75t_R": {"MH": 1, "MS": 1, "SH": 0, "SS": 0},
}


@pytest.mark.parametrize("name", HOLDING)
def test_holding_clock_of_every_listed_node(name):
    cell = listed(name)
    assert cell.storage_nodes == tuple(HOLDING[name])
    assert {node: cell.holding_clock(node) for node in cell.storage_nodes} == HOLDING[name]
    print(f"{name} ({cell.kind}, {cell.active_edge}): {HOLDING[name]}")


def test_holding_clock_follows_the_active_edge():
    # a clock gate on the falling edge has no twin in the list
    gate = listed("ICGx2_ASAP7_75t_R")
    falling = dataclasses.replace(gate, active_edge="fall")
    assert [falling.holding_clock(node) for node in ("MH", "MS")] == [0, 0]
    flop = dataclasses.replace(listed("DFFHQNx1_ASAP7_75t_R"), active_edge="fall")
    assert [flop.holding_clock(node) for node in flop.storage_nodes] == [0, 0, 1, 1]
    latch = dataclasses.replace(listed("DHLx1_ASAP7_75t_R"), active_edge="fall")
    assert latch.holding_clock("MH") == 1
    with pytest.raises(specs.SpecError, match="ICGx2_ASAP7_75t_R has no storage node QN"):
        gate.holding_clock("QN")


# strike spec

STRIKES = """[defaults]
tau_rise_ps = 2
tau_fall_ps = [10, 20, 30, 40, 60]
unseen_tau_fall_ps = [15, 25, 50]
peak_ua = 40

[[strike]]
cell = "DFFHQNx1_ASAP7_75t_R"
node = "MH"
polarity = "101"

[[strike]]
cell = "DHLx1_ASAP7_75t_R"
node = "net088"
polarity = "010"
"""
FIRST = 'polarity = "101"\n'
GRID = "tau_fall_ps = [10, 20, 30, 40, 60]"
UNSEEN = "unseen_tau_fall_ps = [15, 25, 50]"


@pytest.fixture(scope="module")
def cells():
    return specs.read_cells(ROOT / "cells.toml")


def test_project_strike_spec_reads(cells):
    spec = specs.read_strikes(ROOT / "strikes" / "default.toml", cells)
    assert spec.unseen_tau_fall_ps == (15.0, 25.0, 50.0)
    assert {(s.tau_rise_ps, s.tau_fall_ps, s.peak_ua) for s in spec.strikes} == {(2.0, (10.0, 20.0, 30.0, 40.0, 60.0),
                                                                                  40.0)}
    struck = {strike.cell for strike in spec.strikes}
    assert struck == {cell.name for cell in cells}
    for cell in cells:
        # every node in both polarities, under each set of held inputs; the scan flop in each mode of its mux
        sets = sorted({s.held for s in spec.of(cell.name)})
        assert sets == {"SDFHx1_ASAP7_75t_R": [(("SE", 0),), (("SE", 1),)],
                        "ICGx2_ASAP7_75t_R": [(("SE", 0),)]}.get(cell.name, [()])
        for held in sets:
            found = sorted((s.node, s.polarity) for s in spec.of(cell.name) if s.held == held)
            assert found == sorted((node, polarity) for node in cell.storage_nodes for polarity in ("101", "010"))
    print(f"{len(spec.strikes)} strikes on {', '.join(sorted(struck))}")


def test_strike_spec_reads_defaults_and_overrides(tmp_path, cells):
    text = STRIKES.replace(FIRST, FIRST + "tau_rise_ps = 3\ntau_fall_ps = [5, 30, 60]\npeak_ua = 80\n")
    path = write(tmp_path, text, "strikes.toml")
    spec = specs.read_strikes(path, cells)
    assert spec.path == str(path)
    assert spec.strikes == (specs.Strike("DFFHQNx1_ASAP7_75t_R", "MH", "101", 3.0, (5.0, 30.0, 60.0), 80.0),
                            specs.Strike("DHLx1_ASAP7_75t_R", "net088", "010", 2.0, (10.0, 20.0, 30.0, 40.0, 60.0),
                                         40.0))
    assert spec.of("DHLx1_ASAP7_75t_R") == spec.strikes[1:] and spec.of("DLLx2_ASAP7_75t_R") == ()


@pytest.mark.parametrize("old, new, message", [
    ('cell = "DFFHQNx1_ASAP7_75t_R"', 'cell = "nokit_DFF"', "strike 1, key 'cell': nokit_DFF is not in the cell list"),
    ('node = "MH"', 'node = "QN"', "strike 1, key 'node': QN is not a storage node of DFFHQNx1_ASAP7_75t_R"),
    ('node = "net088"', 'node = "SH"', "strike 2, key 'node': SH is not a storage node of DHLx1_ASAP7_75t_R"),
    (FIRST, 'polarity = "110"\n', "strike 1, key 'polarity': '110' is neither 101 nor 010"),
    (FIRST, "polarity = 101\n", "strike 1, key 'polarity' is missing or not a string"),
    ("tau_rise_ps = 2", "tau_rise_ps = 0", "strike 1, key 'tau_rise_ps' must be a positive number"),
    (FIRST, FIRST + "tau_rise_ps = -1\n", "strike 1, key 'tau_rise_ps' must be a positive number"),
    (GRID, "tau_fall_ps = [0, 20, 30, 40, 60]", "defaults, key 'tau_fall_ps' must be a positive number"),
    (FIRST, FIRST + "tau_fall_ps = [-10, 20, 30, 40, 60]\n", "strike 1, key 'tau_fall_ps' must be a positive number"),
    ("peak_ua = 40", "peak_ua = 0", "strike 1, key 'peak_ua' must be a positive number"),
    (FIRST, FIRST + "peak_ua = -40\n", "strike 1, key 'peak_ua' must be a positive number"),
    (GRID, "tau_fall_ps = [10, 20, 20, 40, 60]", "defaults, key 'tau_fall_ps' must rise strictly"),
    (FIRST, FIRST + "tau_fall_ps = [10, 30, 20, 40, 60]\n", "strike 1, key 'tau_fall_ps' must rise strictly"),
    (FIRST, FIRST + "tau_fall_ps = [60]\n", "strike 1, key 'tau_fall_ps' must list at least two fall constants"),
    (FIRST, FIRST + "tau_rise_ps = 10\n", "strike 1, key 'tau_fall_ps': 10 ps is not above tau_rise_ps"),
    (FIRST, FIRST + "tau_rise_ps = 12\n", "strike 1, key 'tau_fall_ps': 10 ps is not above tau_rise_ps"),
    (UNSEEN, "unseen_tau_fall_ps = [15, 20, 50]", "key 'tau_fall_ps': unseen fall constant 20 ps must lie between"),
    (UNSEEN, "unseen_tau_fall_ps = [10, 25, 50]", "key 'tau_fall_ps': unseen fall constant 10 ps must lie between"),
    (UNSEEN, "unseen_tau_fall_ps = [5, 25, 50]", "key 'tau_fall_ps': unseen fall constant 5 ps must lie between"),
    (UNSEEN, "unseen_tau_fall_ps = [15, 25, 70]", "key 'tau_fall_ps': unseen fall constant 70 ps must lie between"),
    (UNSEEN, "unseen_tau_fall_ps = [15, 25, 35]", "key 'tau_fall_ps': no unseen fall constant in the last interval"),
    (UNSEEN, "unseen_tau_fall_ps = [15, 25, 40]", "key 'tau_fall_ps': unseen fall constant 40 ps must lie between"),
    (FIRST, FIRST + "tau_fall_ps = [10, 20, 30, 40, 60, 80]\n", "strike 1, key 'tau_fall_ps': no unseen fall "
     "constant in the last interval"),
    (UNSEEN, "unseen_tau_fall_ps = [50, 25]", "defaults, key 'unseen_tau_fall_ps' must rise strictly"),
    ("[defaults]", "nokit = 1\n[defaults]", "unknown key 'nokit'"),
    (FIRST, FIRST + "depth_um = 1\n", "strike 1, unknown key 'depth_um'"),
    ("peak_ua = 40", "peak_ua = 40\nnokit = 1", "[defaults] must give exactly"),
    ("peak_ua = 40", "", "[defaults] must give exactly"),
    (STRIKES[STRIKES.index("[[strike]]"):], "", "no [[strike]] table"),
], ids=["unknown_cell", "unknown_node", "node_of_another_cell", "polarity", "polarity_number", "rise_zero",
        "rise_negative", "fall_zero", "fall_negative", "peak_zero", "peak_negative", "falls_repeat", "falls_fall",
        "one_fall", "fall_at_rise", "fall_below_rise", "unseen_on_grid", "unseen_at_first", "unseen_below",
        "unseen_above", "unseen_not_last", "unseen_at_last_but_one", "grid_past_unseen", "unseen_fall",
        "unknown_key", "unknown_strike_key", "unknown_default", "missing_default", "no_strike"])
def test_bad_strike_spec_names_file_and_key(tmp_path, cells, old, new, message):
    assert old in STRIKES
    path = write(tmp_path, STRIKES.replace(old, new), "strikes.toml")
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.read_strikes(path, cells)
    print(err.value)
    assert str(err.value).startswith(f"{path}: ")


def test_repeated_strike_fails(tmp_path, cells):
    first = STRIKES[STRIKES.index("[[strike]]"):STRIKES.index("[[strike]]", STRIKES.index("[[strike]]") + 1)]
    path = write(tmp_path, STRIKES + "\n" + first.replace(FIRST, FIRST + "peak_ua = 80\n"), "strikes.toml")
    with pytest.raises(specs.SpecError, match="strike 3 repeats DFFHQNx1_ASAP7_75t_R MH 101") as err:
        specs.read_strikes(path, cells)
    assert str(path) in str(err.value)


def test_unparsable_or_missing_strike_spec_fails(tmp_path, cells):
    path = write(tmp_path, "[[strike]\ncell =", "strikes.toml")
    with pytest.raises(specs.SpecError, match="not valid TOML") as err:
        specs.read_strikes(path, cells)
    assert str(path) in str(err.value)
    with pytest.raises(specs.SpecError, match="file not found") as err:
        specs.read_strikes(tmp_path / "nokit.toml", cells)
    assert str(tmp_path / "nokit.toml") in str(err.value)


# a cell's own ngspice options at a corner

def test_cell_options_are_read_by_corner():
    cells = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}
    print({name: cell.options for name, cell in cells.items() if cell.options})
    assert cells["DLLx2_ASAP7_75t_R"].deck_options("ss_0p63v_m40c") == "abstol=1e-11"
    assert cells["DLLx2_ASAP7_75t_R"].deck_options("tt_0p70v_25c") == ""
    assert cells["DFFHQNx1_ASAP7_75t_R"].deck_options("ss_0p63v_m40c") == ""


@pytest.mark.parametrize("options", ['"abstol=1e-11"', '["abstol=1e-11"]', '{nokit = ""}', '{nokit = "abstol"}',
                                     '{nokit = "abstol=1e-11; trtol=7"}', '{nokit = 3}', '{nokit = "abstol=-"}',
                                     '{nokit = "abstol=1e-11e"}'],
                         ids=["not_a_table", "a_list", "empty", "no_value", "garbled", "not_text", "sign_only",
                              "not_a_number"])
def test_garbled_cell_options_fail(tmp_path, options):
    text = FLOP + f"options = {options}\n"
    with pytest.raises(specs.SpecError, match="key 'options'"):
        specs.read_cells(write(tmp_path, text, "cells.toml"))


def test_options_for_a_corner_no_spec_holds_fail():
    cells = specs.read_cells(ROOT / "cells.toml")
    corners = specs.read_corner_files([ROOT / "corners" / "reference.toml", ROOT / "corners" / "default.toml"])
    specs.check_options(cells, corners)
    misspelt = [dataclasses.replace(cell, options=(("ss_0p63v_m40C", "abstol=1e-11"),)) if cell.options else cell
                for cell in cells]
    with pytest.raises(specs.SpecError, match="names corner ss_0p63v_m40C, which no corner spec holds"):
        specs.check_options(misspelt, corners)


SCAN_STRIKES = STRIKES + """
[[strike]]
cell = "SDFHx1_ASAP7_75t_R"
node = "SH"
polarity = "101"
held = {SE = 0}

[[strike]]
cell = "SDFHx1_ASAP7_75t_R"
node = "SH"
polarity = "101"
held = {SE = 1}
"""


def test_held_levels_of_a_strike_name_its_group(tmp_path, cells):
    spec = specs.read_strikes(write(tmp_path, SCAN_STRIKES, "strikes.toml"), cells)
    plain, _, low, high = spec.strikes
    assert (plain.held, plain.label, plain.when) == ((), "MH_101", "")
    assert (low.held, low.label, low.when) == ((("SE", 0),), "SH_101_SE0", "!SE")
    assert (high.held, high.label, high.when) == ((("SE", 1),), "SH_101_SE1", "SE")
    assert high.origin == f"{tmp_path / 'strikes.toml'}, strike 4"
    assert specs.qcrit_key("SDFHx1_ASAP7_75t_R", "tt_0p70v_25c", "SH", "101", high.held) == \
        "qcrit:SDFHx1_ASAP7_75t_R/tt_0p70v_25c/SH/101/SE1"
    assert specs.qcrit_key("DFFHQNx1_ASAP7_75t_R", "tt_0p70v_25c", "MH", "101") == \
        "qcrit:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/MH/101"


@pytest.mark.parametrize("held, message", [
    ("{SE = 2}", "key 'held' maps input pins to 0 or 1"),
    ('{SE = "H"}', "key 'held' maps input pins to 0 or 1"),
    ("1", "key 'held' maps input pins to 0 or 1"),
    ("{CLK = 0}", "key 'held': CLK is not a constrained input of SDFHx1_ASAP7_75t_R"),
    ("{QN = 0}", "key 'held': QN is not a constrained input"),
    # with SE low and D held, SI alone follows the data input and stores nothing
    ("{SE = 0, D = 0}", "key 'held': with !D & !SE, SI at 1 does not store 1"),
    ("{SE = 1, SI = 1}", "key 'held': with SE & SI, D at 0 does not store 0"),
    ("{SE = 1, SI = 1, D = 1}", "key 'held': with D & SE & SI, no input at 0 does not store 0"),
    # SE and SI would both follow the data input, so the state would be written through one mux input and held
    # through the other
    ("{D = 0}", "key 'held': with !D, the state follows SI, SE in (SE & SI) | (!SE & D), not one input alone"),
    ("{SI = 1}", "key 'held': with SI, the state follows D, SE in (SE & SI) | (!SE & D), not one input alone"),
    ("{}", "key 'held' is missing: SDFHx1_ASAP7_75t_R has the inputs D, SI, SE"),
], ids=["level_2", "level_string", "not_table", "clock", "output", "si_alone", "d_alone", "all_held", "select_d",
        "select_si", "empty"])
def test_bad_held_levels_of_a_strike_name_file_and_key(tmp_path, cells, held, message):
    path = write(tmp_path, SCAN_STRIKES.replace("held = {SE = 1}", f"held = {held}"), "strikes.toml")
    with pytest.raises(specs.SpecError, match=re.escape(message)) as err:
        specs.read_strikes(path, cells)
    print(err.value)
    assert str(err.value).startswith(f"{path}: strike 4, key 'held'")


def test_a_strike_repeated_with_its_held_levels_fails(tmp_path, cells):
    path = write(tmp_path, SCAN_STRIKES.replace("held = {SE = 1}", "held = {SE = 0}"), "strikes.toml")
    with pytest.raises(specs.SpecError, match=re.escape("strike 4 repeats SDFHx1_ASAP7_75t_R SH 101 with !SE")):
        specs.read_strikes(path, cells)


@pytest.mark.parametrize("text, held", [
    ("", ()), ("SE", (("SE", 1),)), ("!SE", (("SE", 0),)), (" D & !SI ", (("D", 1), ("SI", 0))),
    ("!SI & D", (("D", 1), ("SI", 0)))])
def test_condition_reads_back(text, held):
    assert specs.read_condition(text) == held
    assert specs.read_condition(specs.held_condition(held)) == held


@pytest.mark.parametrize("text", ["SE | D", "!!SE", "SE &", "SE & !SE", "(SE)"])
def test_garbled_condition_fails(text):
    with pytest.raises(specs.SpecError, match="condition"):
        specs.read_condition(text)


def test_a_strike_of_a_cell_with_several_inputs_names_its_held_inputs(tmp_path, cells):
    text = STRIKES + '\n[[strike]]\ncell = "ICGx2_ASAP7_75t_R"\nnode = "MH"\npolarity = "101"\n'
    path = write(tmp_path, text, "strikes.toml")
    with pytest.raises(specs.SpecError, match=re.escape("strike 3, key 'held' is missing: ICGx2_ASAP7_75t_R has "
                                                        "the inputs ENA, SE")):
        specs.read_strikes(path, cells)
    spec = specs.read_strikes(write(tmp_path, text + "held = {SE = 0}\n", "strikes.toml"), cells)
    assert spec.strikes[-1].label == "MH_101_SE0"


def kit_conditions(cell_name):
    """The sdf_cond of each setup_rising group of the cell in the kit's typical SEQ library, by pin and when."""
    from ocf import liberty
    path = liberty.shipped_seq_library("tt")
    text = path.read_text()
    start = text.index(f"cell ({cell_name})")
    end = text.find("\n  cell (", start + 1)
    found = []
    for pin, body in re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", text[start:end], re.S):
        for group in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            fields = dict(re.findall(r"(\w+) : \"?([^\";]*)\"?;", group))
            if fields.get("timing_type") == "setup_rising" and "sdf_cond" in fields:
                found.append((pin, fields["when"], fields["sdf_cond"]))
    return found


@pytest.mark.parametrize("name", ["ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"])
def test_each_sdf_cond_is_the_kits_for_the_same_when(name):
    cell = listed(name)
    kit = kit_conditions(name)
    print(kit)
    assert len(kit) == len(cell.constrained)
    for entry in cell.constrained:
        matches = [sdf for pin, when, sdf in kit
                   if pin == entry.pin and specs.same_condition(when, cell.when(entry), cell.inputs[1:])]
        assert matches == [entry.sdf_cond], (entry, matches)


def test_a_swapped_sdf_cond_is_not_the_kits():
    cell = listed("SDFHx1_ASAP7_75t_R")
    kit = kit_conditions(cell.name)
    first, second = cell.constrained[:2]
    # D with SI low carries the name of D with SI high
    assert not any(pin == first.pin and specs.same_condition(when, cell.when(first), cell.inputs[1:])
                   and sdf == second.sdf_cond for pin, when, sdf in kit)



@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 0.7, 25.0, "tt_0p70v_25c"), ("ss", 0.63, -40.0, "ss_0p63v_m40c"), ("ff", 0.77, 125.0, "ff_0p77v_125c"),
    ("tt", 0.6, 85.0, "tt_0p60v_85c"), ("tt", 0.5, 0.0, "tt_0p50v_0c")])
def test_corner_name_follows_process_supply_and_temperature(process, vdd, temp, name):
    assert specs.corner_name(process, vdd, temp) == name


def test_project_corners_follow_their_pattern():
    for corner in specs.read_corner_files([ROOT / "corners" / "reference.toml", ROOT / "corners" / "default.toml"]):
        assert corner.name == specs.corner_name(corner.process, corner.vdd, corner.temp)


def test_choose_names_the_file_and_what_it_lists(cells):
    assert specs.choose(cells, None, "cells.toml", "cell") == cells
    assert [c.name for c in specs.choose(cells, ["DHLx1_ASAP7_75t_R"], "cells.toml", "cell")] == ["DHLx1_ASAP7_75t_R"]
    with pytest.raises(specs.SpecError, match="cells.toml lists no cell nokit_DFF; its cells are DFFHQNx1"):
        specs.choose(cells, ["nokit_DFF", "DHLx1_ASAP7_75t_R"], "cells.toml", "cell")
    corners = specs.read_corners(ROOT / "corners" / "default.toml")
    with pytest.raises(specs.SpecError, match="a.toml list no corner tt_0p65v_85c; their corners are ss_0p63v_m40c"):
        specs.choose(corners, ["tt_0p65v_85c"], "a.toml", "corner")
