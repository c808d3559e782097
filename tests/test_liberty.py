"""Liberty writer tests"""

import copy
import gzip
import itertools
import json
import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ocf import constraints, liberty, timing
from ocf.specs import Cell, Constrained, Corner

CORNER = Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
EXTRAPOLATED = Corner("ss_0p63v_125p1c", "ss", 0.63, 125.1)
DFFH = Cell("DFFHQNx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1)
DFFL = Cell("DFFLQNx2_ASAP7_75t_R", "flip-flop", "CLK", "fall", "D", "QN", True, 2)
DHL = Cell("DHLx1_ASAP7_75t_R", "latch", "CLK", "rise", "D", "Q", False, 1)
DLL = Cell("DLLx2_ASAP7_75t_R", "latch", "CLK", "fall", "D", "Q", False, 2)
ICG = Cell("ICGx2_ASAP7_75t_R", "clock-gate", "CLK", "rise", "ENA", "GCLK", False, 2,
           (Constrained("ENA", (("SE", 0),)), Constrained("SE", (("ENA", 0),))))
SDFH = Cell("SDFHx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1,
            (Constrained("D", (("SE", 0), ("SI", 0))), Constrained("SI", (("D", 0), ("SE", 1))),
             Constrained("SE", (("D", 0), ("SI", 1))), Constrained("SE", (("D", 1), ("SI", 0)))),
            "(SE & SI) | (!SE & D)")
NEW_CELLS = (DHL, DLL, ICG, SDFH)
CAPS = {pin: {"capacitance": 0.5, "rise_capacitance": 0.49, "fall_capacitance": 0.5}
        for pin in ("CLK", "D", "ENA", "SE", "SI")}
OUTPUT_LOADS_FF = {DFFH.name: 46.08, DFFL.name: 92.16}
QCRIT = {name: [{**group, "held": (), "output_load_ff": OUTPUT_LOADS_FF[name]} for group in groups] for name, groups in
         json.loads((Path(__file__).parent / "cases" / "qcrit" / "groups.json").read_text()).items()}


def header():
    return liberty.read_header(liberty.shipped_seq_library("tt"))


def arc(cell):
    slews = list(timing.SLEWS_PS)
    loads = list(timing.loads_ff(cell.drive))
    table = [[10.0 + i + 0.5 * j for j in range(7)] for i in range(7)]
    return {"slews": slews, "loads": loads, **{name: table for name in liberty.TABLES}}


def distinct_arc(cell, start):
    """An arc whose four tables share no entry, each table counting up from start in its own hundred."""
    slews = list(timing.SLEWS_PS)
    loads = list(timing.loads_ff(cell.drive))
    return {"slews": slews, "loads": loads,
            **{name: [[start + 100 * k + 10 * i + j for j in range(7)] for i in range(7)]
               for k, name in enumerate(liberty.TABLES)}}


def arcs(cell):
    """The clock and combinational arcs as characterise passes them: a clock gate has no clock arc, a flop no
    combinational one."""
    if cell.kind == "flip-flop":
        return arc(cell), None
    return (None if cell.kind == "clock-gate" else distinct_arc(cell, 1000)), distinct_arc(cell, 2000)


def cell_text(cell, tables=None, qcrit=None):
    clock, comb = arcs(cell)
    return liberty.cell_text(cell, 0.3, CAPS, timing.loads_ff(cell.drive), clock, tables, comb, qcrit)


def write(tmp_path, cell, tables=None):
    text = liberty.library_text(CORNER, header(), [cell_text(cell, tables)], "pytest")
    path = tmp_path / f"{cell.name}.lib"
    path.write_text(text)
    return path


def write_unit(folder, cell, corner=CORNER, tables=None, qcrit=None):
    """A one-cell library named after its cell, as characterise writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    text = liberty.library_text(corner, header(), [cell_text(cell, tables, qcrit)], "pytest", cell.name)
    path = folder / f"{cell.name}.lib"
    path.write_text(text)
    return path


def run_tool(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(f"{' '.join(command)}:\n{output}")
    assert result.returncode == 0, output
    return output


def opensta(folder, libraries, commands=()):
    """Read the libraries into one OpenSTA session, list what it holds and run any further commands."""
    script = folder / "read.tcl"
    lines = [f"read_liberty {path}" for path in libraries]
    lines += ['foreach library [get_libs *] { puts "library [get_full_name $library]" }',
              'foreach cell [get_lib_cells */*] { puts "cell [get_full_name $cell]" }',
              *commands,
              "exit"]
    script.write_text("\n".join(lines) + "\n")
    return run_tool(["sta", "-no_init", "-no_splash", str(script)], folder)


def assert_quiet(output):
    # OpenSTA exits 0 after a failed command, so its report is the only sign
    for word in ("warning", "error"):
        assert word not in output.lower(), output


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


@pytest.mark.parametrize("corner, flag", [(CORNER, "false"), (EXTRAPOLATED, "true")])
def test_temperature_flag_is_written(tmp_path, corner, flag):
    text = write_unit(tmp_path, DFFH, corner).read_text()
    assert "  define (ocf_temperature_extrapolated, library, boolean);\n" in text
    assert f"  ocf_temperature_extrapolated : {flag};\n" in text
    library = parse_liberty(text)
    define = library.defines[0]
    assert (define.attribute_name, define.group_name, define.attribute_type) == (
        "ocf_temperature_extrapolated", "library", "boolean")
    assert library["ocf_temperature_extrapolated"] == flag
    print(f"{corner.name} at {corner.temp:g} C: ocf_temperature_extrapolated {flag}")


@pytest.mark.parametrize("corner", [CORNER, EXTRAPOLATED], ids=lambda c: c.name)
def test_opensta_reads_the_flag_quietly(tmp_path, corner):
    path = write_unit(tmp_path, DFFH, corner)
    output = opensta(tmp_path, [path])
    assert_quiet(output)
    name = liberty.library_name(corner, DFFH.name)
    assert f"library {name}\ncell {name}/{DFFH.name}\n" in output


@pytest.mark.parametrize("corner", [CORNER, EXTRAPOLATED], ids=lambda c: c.name)
def test_yosys_reads_the_flag_quietly(tmp_path, corner):
    path = write_unit(tmp_path, DFFH, corner)
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "warning" not in output.lower(), output
    assert "Imported 1 cell types" in output


def test_two_cell_files_share_one_opensta_session(tmp_path):
    paths = [write_unit(tmp_path / CORNER.name, cell) for cell in (DFFH, DFFL)]
    names = [parse_liberty(path.read_text()).args[0] for path in paths]
    assert names == ["ocf_tt_0p70v_25c_DFFHQNx1_ASAP7_75t_R", "ocf_tt_0p70v_25c_DFFLQNx2_ASAP7_75t_R"]

    # read both files into one session
    output = opensta(tmp_path, paths)
    assert "already exists" not in output
    assert_quiet(output)
    assert all(f"library {name}\n" in output for name in names)
    assert f"cell {names[0]}/{DFFH.name}\n" in output and f"cell {names[1]}/{DFFL.name}\n" in output


def test_merge_of_cell_files_names_the_corner(tmp_path):
    paths = [write_unit(tmp_path / CORNER.name, cell) for cell in (DFFH, DFFL)]
    out = liberty.merge(paths, tmp_path / "ocf_tt_0p70v_25c.lib", CORNER.name, "pytest")
    text = out.read_text()
    assert text.count("library (") == 1
    assert "\nlibrary (ocf_tt_0p70v_25c) {\n" in text
    assert "  ocf_temperature_extrapolated : false;\n" in text

    # read the merged library back
    library = parse_liberty(text)
    assert [g.args[0] for g in library.get_groups("cell")] == [DFFH.name, DFFL.name]
    output = opensta(tmp_path, [out])
    assert_quiet(output)
    assert "library ocf_tt_0p70v_25c\n" in output


def test_merge_refuses_cell_files_whose_headers_differ(tmp_path):
    first = write_unit(tmp_path / CORNER.name, DFFH)
    second = write_unit(tmp_path / CORNER.name, DFFL)
    second.write_text(second.read_text().replace("ocf_temperature_extrapolated : false;",
                                                 "ocf_temperature_extrapolated : true;"))
    with pytest.raises(liberty.LibertyError, match="header differs") as err:
        liberty.merge([first, second], tmp_path / "merged.lib", CORNER.name, "pytest")
    print(err.value)
    assert str(second) in str(err.value)
    assert not (tmp_path / "merged.lib").exists()


def corner_table():
    # every corner of every cell differs, so a swapped axis or a wrong cell shows
    return [1.0, 2.0, 4.0], [10.0, 20.0, 40.0], [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]]


def test_interpolation_on_the_grid_and_off_it_in_both_axes():
    slews, loads, values = corner_table()
    assert liberty.interpolate(slews, loads, values, 2.0, 20.0) == 7.0
    assert liberty.interpolate(slews, loads, values, 4.0, 40.0) == 29.0
    # last interval of both axes: at its midpoint the mean of the four corners, (7 + 11 + 17 + 29) / 4
    assert liberty.interpolate(slews, loads, values, 3.0, 30.0) == pytest.approx(16.0)
    # off the grid in the first axis only, then the second only
    assert liberty.interpolate(slews, loads, values, 1.5, 10.0) == pytest.approx(2.0)
    assert liberty.interpolate(slews, loads, values, 1.0, 15.0) == pytest.approx(1.5)
    # a quarter into both first intervals, from the bilinear formula
    expected = 0.75 * 0.75 * 1 + 0.25 * 0.75 * 3 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 7
    assert liberty.interpolate(slews, loads, values, 1.25, 12.5) == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [(0.9, 20.0), (4.1, 20.0), (2.0, 9.0), (2.0, 41.0)])
def test_interpolation_outside_the_index_fails(x, y):
    slews, loads, values = corner_table()
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.interpolate(slews, loads, values, x, y)


def constraint_tables(cell):
    """All four tables of every constrained pin, every entry different, as characterise assembles them."""
    tables = {}
    for k, table in enumerate(constraints.tables(cell)):
        size = len(constraints.SLEWS_PS)
        values = [[k * 100 + 10 * i + j - 5.5 for j in range(size)] for i in range(size)]
        tables[table.label(cell)] = {"timing_type": table.timing_type(cell), "group": table.group,
                                     "pin": table.data(cell), "held": table.entry(cell).held,
                                     "data_slews": list(constraints.SLEWS_PS),
                                     "clock_slews": list(constraints.SLEWS_PS), "values": values}
    return tables


@pytest.mark.parametrize("cell", [DFFH, DFFL], ids=["rising", "falling"])
def test_constraint_groups_are_written_and_read_quietly(tmp_path, cell):
    text = liberty.library_text(CORNER, header(), [
        liberty.cell_text(cell, 0.3, CAPS, timing.loads_ff(cell.drive), arc(cell), constraint_tables(cell))],
        "pytest", cell.name)
    path = tmp_path / f"{cell.name}.lib"
    path.write_text(text)
    group = parse_liberty(text).get_group("cell", cell.name)
    pin = [p for p in group.get_groups("pin") if p.args[0].strip('"') == "D"][0]
    kinds = [str(t.get("timing_type")) for t in pin.get_groups("timing")]
    edge = "rising" if cell.active_edge == "rise" else "falling"
    assert kinds == [f"setup_{edge}", f"hold_{edge}"]
    hold = pin.get_groups("timing")[1]
    fall = hold.get_group("fall_constraint")
    assert [float(v) for v in fall.get_array("index_1")[0]] == [5, 20, 40, 80, 160, 320]
    assert str(fall.args[0]).strip('"') == "constraint_template_6x6"
    assert float(fall.get_array("values")[1][2]) == 300 + 10 + 2 - 5.5
    assert_quiet(opensta(tmp_path, [path]))


def test_a_constraint_table_of_another_size_than_the_index_is_refused():
    tables = constraint_tables(DFFH)
    label = next(iter(tables))
    tables[label] = {**tables[label], "data_slews": [5, 20, 80, 320], "clock_slews": [5, 20, 80, 320],
                     "values": [[1.0, 2.0, 3.0, 4.0]] * 4}
    with pytest.raises(liberty.LibertyError, match="is 4x4, not 6x6 as the constraint index"):
        liberty.cell_text(DFFH, 0.3, CAPS, timing.loads_ff(1), arc(DFFH), tables)


@pytest.mark.parametrize("value, written", [
    (103.28125, "103.2813"), (-123.90875, "-123.9087"), (1.5625000000000002, "1.5625"), (-4.6875, "-4.6875"),
    (14.574759945130308, "14.5748"), (0.0, "0")])
def test_constraints_are_written_on_the_passing_side(value, written):
    assert liberty._passing_number(value) == written
    assert float(written) >= value - 1e-12


def test_constraint_values_are_read_at_a_grid_point_and_refuse_a_foreign_group(tmp_path):
    text = liberty.library_text(CORNER, header(), [
        liberty.cell_text(DFFH, 0.3, CAPS, timing.loads_ff(1), arc(DFFH), constraint_tables(DFFH))], "pytest", DFFH.name)
    path = tmp_path / "unit.lib"
    path.write_text(text)
    values = liberty.constraint_values(path, liberty.read_pins(path, DFFH), DFFH, 320, 5)
    assert values[("hold_rising", "rise_constraint")] == 200 + 50 + 0 - 5.5
    with pytest.raises(liberty.LibertyError, match="has no index entry 56.6"):
        liberty.constraint_values(path, liberty.read_pins(path, DFFH), DFFH, 56.6, 5)
    path.write_text(text.replace('related_pin : "CLK";\n        timing_type : hold_rising;',
                                 'related_pin : "D";\n        timing_type : hold_rising;'))
    with pytest.raises(liberty.LibertyError, match="related to another pin"):
        liberty.constraint_values(path, liberty.read_pins(path, DFFH), DFFH, 320, 5)
    path.write_text(text.replace("pin (QN)", "pin (Q)"))
    with pytest.raises(liberty.LibertyError, match="no pin QN"):
        liberty.read_pins(path, DFFH)


# latches and the clock gate

def unquoted(value):
    return str(value).strip('"')


def read_cell(path, cell):
    group = parse_liberty(path.read_text()).get_group("cell", cell.name)
    pins = {unquoted(pin.args[0]): pin for pin in group.get_groups("pin")}
    return group, pins


def timing_groups(pin):
    """Related pin, timing type, sense and table names of each timing group, in written order."""
    return [(unquoted(t["related_pin"]), str(t["timing_type"]), str(t.get("timing_sense")),
             [table.group_name for table in t.groups]) for t in pin.get_groups("timing")]


def check_tables(timing_group, arc_tables, names, what):
    """The timing group holds exactly the named tables, each with its own values."""
    assert [table.group_name for table in timing_group.groups] == list(names), what
    for name in names:
        index_1, index_2, values = liberty.read_table(timing_group.get_group(name), f"{what} {name}")
        assert index_1 == arc_tables["slews"] and index_2 == pytest.approx(arc_tables["loads"]), f"{what} {name}"
        assert values == arc_tables[name], f"{what} {name}"


def check_constraints(pin, tables, name, setup, hold):
    """Setup then hold on the pin, related to CLK, each with both tables of that pin and type."""
    groups = pin.get_groups("timing")
    assert [(unquoted(t["related_pin"]), str(t["timing_type"])) for t in groups] == [("CLK", setup), ("CLK", hold)]
    for timing_group in groups:
        timing_type = str(timing_group["timing_type"])
        assert [table.group_name for table in timing_group.groups] == ["rise_constraint", "fall_constraint"]
        for group in ("rise_constraint", "fall_constraint"):
            entry = tables[f"{name}_{timing_type}_{group}"]
            _, _, values = liberty.read_table(timing_group.get_group(group), f"{name} {timing_type} {group}")
            assert values == entry["values"], f"{name} {timing_type} {group}"
        print(f"{name}: {timing_type} holds its own rise and fall constraints")


@pytest.mark.parametrize("cell, enable, edge, closing", [
    (DHL, "CLK", "rising_edge", "falling"), (DLL, "!CLK", "falling_edge", "rising")], ids=["high", "low"])
def test_latch_reads_back(tmp_path, cell, enable, edge, closing):
    tables = constraint_tables(cell)
    group, pins = read_cell(write(tmp_path, cell, tables), cell)
    clock, comb = arcs(cell)

    # check the state group
    assert not group.get_groups("ff") and not group.get_groups("statetable")
    latch, = group.get_groups("latch")
    assert [unquoted(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert unquoted(latch["enable"]) == enable
    assert unquoted(latch["data_in"]) == "D"
    assert unquoted(pins["Q"]["function"]) == "IQ"
    print(f"{cell.name}: latch enable {enable}, data_in D, Q is IQ")

    # check the clock and data arcs of Q
    assert [entry[:3] for entry in timing_groups(pins["Q"])] == [
        ("CLK", edge, "non_unate"), ("D", "combinational", "positive_unate")]
    clock_group, data_group = pins["Q"].get_groups("timing")
    check_tables(clock_group, clock, liberty.TABLES, f"{cell.name} CLK to Q")
    check_tables(data_group, comb, liberty.TABLES, f"{cell.name} D to Q")
    print(f"{cell.name}: CLK to Q {edge} non_unate, D to Q combinational positive_unate")

    # check setup and hold on the closing edge
    assert not pins["CLK"].get_groups("timing")
    check_constraints(pins["D"], tables, "D", f"setup_{closing}", f"hold_{closing}")


def expected_statetable():
    """Next IQ for every level of CLK, ENA and SE: ENA or SE while CLK is low, no change while it is high."""
    return {(clk, ena, se): ("N" if clk else "LH"[ena | se]) for clk, ena, se in itertools.product((0, 1), repeat=3)}


def statetable_cases(table):
    """Next IQ for every input level that the rows cover, a level covered twice being a fault."""
    levels = {"L": (0,), "H": (1,), "-": (0, 1)}
    found = {}
    for row in unquoted(table).split(","):
        inputs, current, following = (part.split() for part in row.split(":"))
        assert len(inputs) == 3 and current == ["-"] and len(following) == 1, row
        for case in itertools.product(*(levels[symbol] for symbol in inputs)):
            assert case not in found, f"row '{row.strip()}' repeats CLK ENA SE = {case}"
            found[case] = following[0]
    return found


GATE_PINS = {"CLK": "clock_gate_clock_pin", "ENA": "clock_gate_enable_pin", "SE": "clock_gate_test_pin",
             "GCLK": "clock_gate_out_pin"}


def test_clock_gate_reads_back(tmp_path):
    tables = constraint_tables(ICG)
    group, pins = read_cell(write(tmp_path, ICG, tables), ICG)
    _, comb = arcs(ICG)

    # check the cell kind and statetable
    assert str(group["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert not group.get_groups("ff") and not group.get_groups("latch")
    statetable, = group.get_groups("statetable")
    assert [unquoted(arg) for arg in statetable.args] == ["CLK ENA SE", "IQ"]
    assert statetable_cases(statetable["table"]) == expected_statetable()
    print(f"statetable rows: {unquoted(statetable['table'])}")

    # check the internal pin
    assert list(pins) == ["IQ", "CLK", "ENA", "SE", "GCLK"]
    assert str(pins["IQ"]["direction"]) == "internal"
    assert unquoted(pins["IQ"]["internal_node"]) == "IQ"

    # check each pin's clock-gate attribute
    for name, pin in pins.items():
        found = {a.name: str(a.value) for a in pin.attributes if a.name.startswith("clock_gate_")}
        assert found == ({GATE_PINS[name]: "true"} if name in GATE_PINS else {}), name
    assert [str(pins[name]["direction"]) for name in GATE_PINS] == ["input", "input", "input", "output"]
    assert str(pins["CLK"]["clock"]) == "true"
    assert unquoted(pins["GCLK"]["state_function"]) == "CLK & IQ"
    assert pins["GCLK"].get("function") is None
    print("CLK, ENA, SE and GCLK carry their own clock-gate pin attribute; GCLK is CLK & IQ")

    # check the CLK to GCLK arcs, one table pair per GCLK edge
    assert timing_groups(pins["GCLK"]) == [
        ("CLK", "combinational_rise", "positive_unate", ["cell_rise", "rise_transition"]),
        ("CLK", "combinational_fall", "positive_unate", ["cell_fall", "fall_transition"])]
    rise, fall = pins["GCLK"].get_groups("timing")
    check_tables(rise, comb, ("cell_rise", "rise_transition"), "CLK to GCLK rise")
    check_tables(fall, comb, ("cell_fall", "fall_transition"), "CLK to GCLK fall")
    print("CLK to GCLK: combinational_rise and combinational_fall, positive_unate")

    # check setup and hold on both enables, none on the clock
    assert not pins["CLK"].get_groups("timing")
    for name in ("ENA", "SE"):
        check_constraints(pins[name], tables, name, "setup_rising", "hold_rising")


def report_lib_cell(cell):
    return f"report_lib_cell {liberty.library_name(CORNER, cell.name)}/{cell.name}"


# OpenSTA's report of each cell's arcs: ^ a rising edge, v a falling one
OPENSTA_ARCS = {
    DHL.name: [" CLK -> D\n  setup\n  v -> ^\n  v -> v\n", " CLK -> D\n  hold\n  v -> ^\n  v -> v\n",
               " CLK -> Q\n  Latch En to Q\n  ^ -> ^\n  ^ -> v\n", " D -> Q\n  Latch D to Q\n  ^ -> ^\n  v -> v\n"],
    DLL.name: [" CLK -> D\n  setup\n  ^ -> ^\n  ^ -> v\n", " CLK -> D\n  hold\n  ^ -> ^\n  ^ -> v\n",
               " CLK -> Q\n  Latch En to Q\n  v -> ^\n  v -> v\n", " D -> Q\n  Latch D to Q\n  ^ -> ^\n  v -> v\n"],
    ICG.name: [" CLK -> ENA\n  setup\n  when !SE\n  ^ -> ^\n  ^ -> v\n",
               " CLK -> ENA\n  hold\n  when !SE\n  ^ -> ^\n  ^ -> v\n",
               " CLK -> SE\n  setup\n  when !ENA\n  ^ -> ^\n  ^ -> v\n",
               " CLK -> SE\n  hold\n  when !ENA\n  ^ -> ^\n  ^ -> v\n",
               " CLK -> GCLK\n  combinational\n  ^ -> ^\n", " CLK -> GCLK\n  combinational\n  v -> v\n"],
    SDFH.name: [" CLK -> D\n  setup\n  when !SE*!SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> D\n  hold\n  when !SE*!SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SI\n  setup\n  when !D*SE\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SI\n  hold\n  when !D*SE\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SE\n  setup\n  when !D*SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SE\n  hold\n  when !D*SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SE\n  setup\n  when D*!SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> SE\n  hold\n  when D*!SI\n  ^ -> ^\n  ^ -> v\n",
                " CLK -> QN\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n"],
}


@pytest.mark.parametrize("cell", NEW_CELLS, ids=lambda c: c.name)
def test_opensta_reads_each_new_cell_quietly(tmp_path, cell):
    path = write_unit(tmp_path, cell, tables=constraint_tables(cell))
    output = opensta(tmp_path, [path], [report_lib_cell(cell)])
    assert_quiet(output)
    name = liberty.library_name(CORNER, cell.name)
    assert f"cell {name}/{cell.name}\n" in output
    for block in OPENSTA_ARCS[cell.name]:
        assert block in output, block
    print(f"{cell.name}: OpenSTA sees {len(OPENSTA_ARCS[cell.name])} arcs as written")


# the scan flop, whose SE has two entries told apart by when

def constraint_groups(pin):
    """Timing type and when condition of each timing group of a pin, in written order."""
    return [(str(t["timing_type"]), unquoted(t.get("when"))) for t in pin.get_groups("timing")]


def test_scan_flop_reads_back(tmp_path):
    tables = constraint_tables(SDFH)
    group, pins = read_cell(write(tmp_path, SDFH, tables), SDFH)

    # check the state group
    ff, = group.get_groups("ff")
    assert unquoted(ff["clocked_on"]) == "CLK"
    assert unquoted(ff["next_state"]) == "(SE & SI) | (!SE & D)"
    assert list(pins) == ["CLK", "D", "SI", "SE", "QN"]
    assert not pins["CLK"].get_groups("timing")
    print(f"ff next_state {unquoted(ff['next_state'])}")

    # check each pin's groups and conditions
    assert constraint_groups(pins["D"]) == [("setup_rising", "!SE & !SI"), ("hold_rising", "!SE & !SI")]
    assert constraint_groups(pins["SI"]) == [("setup_rising", "!D & SE"), ("hold_rising", "!D & SE")]
    assert constraint_groups(pins["SE"]) == [("setup_rising", "!D & SI"), ("hold_rising", "!D & SI"),
                                             ("setup_rising", "D & !SI"), ("hold_rising", "D & !SI")]

    # check every group holds its own entry's tables
    labels = {SDFH.when(entry): SDFH.pin_label(entry) for entry in SDFH.constrained_pins}
    for name in ("D", "SI", "SE"):
        for timing_group in pins[name].get_groups("timing"):
            timing_type, label = str(timing_group["timing_type"]), labels[unquoted(timing_group["when"])]
            assert [table.group_name for table in timing_group.groups] == ["rise_constraint", "fall_constraint"]
            for table in timing_group.groups:
                _, _, values = liberty.read_table(table, f"{label} {timing_type} {table.group_name}")
                assert values == tables[f"{label}_{timing_type}_{table.group_name}"]["values"], label
        print(f"{name}: each group holds the tables of its own entry")


def test_scan_flop_tables_are_read_back_by_when(tmp_path):
    tables = constraint_tables(SDFH)
    path = write(tmp_path, SDFH, tables)
    pins = liberty.read_pins(path, SDFH)
    for entry in SDFH.constrained_pins:
        when = SDFH.when(entry)
        found = liberty.constraint_tables(path, pins, SDFH, entry.pin, when)
        assert len(found) == 4, when
        for (timing_type, name), table in found.items():
            label = f"{SDFH.pin_label(entry)}_{timing_type}_{name}"
            assert liberty.read_table(table, label)[2] == tables[label]["values"], label
        values = liberty.constraint_values(path, pins, SDFH, 20, 80, entry.pin, when)
        data, clock = constraints.SLEWS_PS.index(20), constraints.SLEWS_PS.index(80)
        assert values == {key: tables[f"{SDFH.pin_label(entry)}_{key[0]}_{key[1]}"]["values"][data][clock]
                          for key in found}, when
        print(f"{entry.pin} when {when}: {values}")


@pytest.mark.parametrize("old, new, pin", [
    ('when : "D & !SI";', 'when : "D & SI";', "SE"),
    ('when : "!SE & !SI";', 'when : "SE & !SI";', "D"),
    ('        when : "!D & SI";\n', "", "SE"),
], ids=["unknown_when", "other_pin_when", "no_when_of_a_pin_with_two_entries"])
def test_group_under_a_when_of_no_entry_fails(tmp_path, old, new, pin):
    path = write(tmp_path, SDFH, constraint_tables(SDFH))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    pins = liberty.read_pins(path, SDFH)
    entry = [entry for entry in SDFH.constrained_pins if entry.pin == pin][-1]
    with pytest.raises(liberty.LibertyError, match="which no constrained entry of the pin has") as err:
        liberty.constraint_tables(path, pins, SDFH, pin, SDFH.when(entry))
    print(err.value)
    assert str(path) in str(err.value)


def test_scan_flop_table_of_no_entry_fails():
    tables = constraint_tables(SDFH)
    tables["SE_D1_SI0_setup_rising_rise_constraint"]["held"] = (("D", 1), ("SI", 1))
    with pytest.raises(liberty.LibertyError, match="which no constrained entry of the pin has"):
        liberty.cell_text(SDFH, 0.3, CAPS, timing.loads_ff(1), arc(SDFH), tables)


def test_a_table_of_a_pin_that_is_not_constrained_fails():
    tables = constraint_tables(DFFH)
    next(iter(tables.values()))["pin"] = "SI"
    with pytest.raises(liberty.LibertyError, match="pin SI, which is not constrained"):
        liberty.cell_text(DFFH, 0.3, CAPS, timing.loads_ff(1), arc(DFFH), tables)


def test_a_when_written_in_another_order_is_the_same_condition():
    se = SDFH.constrained_pins[3]
    assert liberty.same_condition(SDFH, "!SI & D", SDFH.when(se))
    assert liberty.same_condition(SDFH, "D*!SI", "D & !SI")
    assert not liberty.same_condition(SDFH, "D & SI", SDFH.when(se))
    assert not liberty.same_condition(SDFH, "", SDFH.when(se)) and not liberty.same_condition(SDFH, "D", "")
    assert liberty.same_condition(SDFH, "", "")
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.same_condition(SDFH, "D & Q", "D")


def netlist(path, cells):
    """A top module with one instance of each cell, every pin on a port of its own."""
    inputs, outputs, instances = ["clk"], [], []
    for index, cell in enumerate(cells):
        nets = {pin: f"u{index}_{pin}" for pin in cell.inputs[1:] + (cell.output,)}
        inputs += [nets[pin] for pin in cell.inputs[1:]]
        outputs.append(nets[cell.output])
        ports = ", ".join([f".{cell.clock}(clk)"] + [f".{pin}({net})" for pin, net in nets.items()])
        instances.append(f"  {cell.name} u{index} ({ports});")
    path.write_text("\n".join([f"module top ({', '.join(inputs + outputs)});",
                               f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};",
                               *instances, "endmodule"]) + "\n")
    return path


def test_all_six_cells_merge_and_read_quietly(tmp_path):
    cells = (DFFH, DFFL) + NEW_CELLS
    paths = [write_unit(tmp_path / CORNER.name, cell, tables=constraint_tables(cell)) for cell in cells]
    out = liberty.merge(paths, tmp_path / "ocf_tt_0p70v_25c.lib", CORNER.name, "pytest")
    assert [unquoted(g.args[0]) for g in parse_liberty(out.read_text()).get_groups("cell")] == [
        cell.name for cell in cells]

    # OpenSTA has no clock-gate property on a library cell, only on an instance, so link one of each
    verilog = netlist(tmp_path / "top.v", cells)
    output = opensta(tmp_path, [out], [
        f"read_verilog {verilog}", "link_design top",
        *(f'puts "is_clock_gate u{k} [get_property [get_cells u{k}] is_clock_gate]"' for k in range(len(cells)))])
    assert_quiet(output)
    assert all(f"cell ocf_tt_0p70v_25c/{cell.name}\n" in output for cell in cells)
    for k, cell in enumerate(cells):
        assert f"is_clock_gate u{k} {int(cell is ICG)}\n" in output, cell.name
    print("six cells in one library; OpenSTA takes only the ICG instance for a clock gate")


@pytest.mark.parametrize("cell", NEW_CELLS, ids=lambda c: c.name)
def test_yosys_reads_each_new_cell_quietly(tmp_path, cell):
    path = write_unit(tmp_path, cell, tables=constraint_tables(cell))
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types" in output


def test_a_pin_with_one_entry_reads_its_groups_without_a_condition(tmp_path):
    # an earlier writer left ICGx2's groups without a when, and compare reads such a file as a reference
    path = write(tmp_path, SDFH, constraint_tables(SDFH))
    text = path.read_text()
    path.write_text(text.replace('        when : "!D & SE";\n', "", 1))
    pins = liberty.read_pins(path, SDFH)
    si = SDFH.constrained_pins[1]
    found = liberty.constraint_tables(path, pins, SDFH, "SI", SDFH.when(si))
    assert len(found) == 4


def test_a_table_left_out_of_a_group_reads_as_absent(tmp_path):
    # SDFHx1 at ss_0p63v_m40c is committed without one table of SE; its group holds the other table alone
    tables = constraint_tables(SDFH)
    del tables["SE_D1_SI0_setup_rising_fall_constraint"]
    path = write(tmp_path, SDFH, tables)
    pins = liberty.read_pins(path, SDFH)
    entry = SDFH.constrained_pins[3]
    found = liberty.constraint_tables(path, pins, SDFH, "SE", SDFH.when(entry))
    assert sorted(found) == [("hold_rising", "fall_constraint"), ("hold_rising", "rise_constraint"),
                             ("setup_rising", "rise_constraint")]


# critical-charge groups

QCRIT_DEFINES = """  define_group (ocf_critical_charge, cell);
  define (ocf_storage_node, ocf_critical_charge, string);
  define (ocf_polarity, ocf_critical_charge, string);
  define (ocf_when, ocf_critical_charge, string);
  define (ocf_stored_state, ocf_critical_charge, integer);
  define (ocf_tau_rise_ps, ocf_critical_charge, float);
  define (ocf_output_load_ff, ocf_critical_charge, float);
  define (ocf_tau_fall_ps, ocf_critical_charge, string);
  define (ocf_qcrit_fc, ocf_critical_charge, string);
  define (ocf_qcrit_rises_with_tau_fall, ocf_critical_charge, boolean);
"""


def qcrit_unit(folder, cell, groups=None):
    return write_unit(folder, cell, tables=constraint_tables(cell), qcrit=(groups or QCRIT)[cell.name])


def test_critical_charge_is_written_after_the_output_pin(tmp_path):
    text = qcrit_unit(tmp_path, DFFH).read_text()
    assert text.count(QCRIT_DEFINES) == 1
    assert "  ocf_temperature_extrapolated : false;\n" + QCRIT_DEFINES in text
    body = text[text.index("    pin (QN) {"):]
    assert body.index("    ocf_critical_charge (MH_101) {") < body.index("    ocf_critical_charge (MH_010) {")
    assert """    ocf_critical_charge (MH_101) {
      ocf_storage_node : "MH";
      ocf_polarity : "101";
      ocf_stored_state : 1;
      ocf_tau_rise_ps : 2;
      ocf_output_load_ff : 46.08;
      ocf_tau_fall_ps : "10, 20, 30, 40, 60";
      ocf_qcrit_fc : "0.81, 0.8625, 0.9031, 0.93872, 1.0044";
      ocf_qcrit_rises_with_tau_fall : true;
    }
    ocf_critical_charge (MH_010) {""" in body
    assert text.count("ocf_qcrit_rises_with_tau_fall : true;") == 2 and "false;\n    }" not in text
    assert text.endswith("    }\n  }\n}\n")
    print("three groups after pin QN, rises written only where true")


def test_critical_charge_reads_back_unchanged(tmp_path):
    path = qcrit_unit(tmp_path, DFFH)
    assert liberty.read_qcrit(path, DFFH.name) == QCRIT[DFFH.name]
    assert liberty.read_qcrit(write_unit(tmp_path / "bare", DFFL), DFFL.name) == []
    print(f"{DFFH.name}: {len(QCRIT[DFFH.name])} groups read back as written")


def test_output_load_is_written_and_read_back(tmp_path):
    text = qcrit_unit(tmp_path, DFFL).read_text()
    assert "      ocf_tau_rise_ps : 2.5;\n      ocf_output_load_ff : 92.16;\n" in text
    assert [group["output_load_ff"] for group in liberty.read_qcrit(tmp_path / f"{DFFL.name}.lib", DFFL.name)] == [
        92.16]
    assert liberty.load_number(46.08) == "46.08"


def test_charge_written_to_five_digits():
    assert [liberty.qcrit_number(value) for value in (0.8162449, 12.345678, 0.00123456, 1.0)] == [
        "0.81624", "12.346", "0.0012346", "1"]


@pytest.mark.parametrize("key, value, message", [
    ("qcrit_fc", [0.81, 0.86, 0.9, 0.94], "5 fall constants and 4 charges"),
    ("qcrit_fc", [0.81, 0.86, math.nan, 0.94, 1.0], "not finite and positive"),
    ("qcrit_fc", [0.81, 0.86, math.inf, 0.94, 1.0], "not finite and positive"),
    ("qcrit_fc", [0.0, 0.86, 0.9, 0.94, 1.0], "not finite and positive"),
    ("qcrit_fc", [-0.5, 0.86, 0.9, 0.94, 1.0], "not finite and positive"),
    ("tau_fall_ps", [10, 20, 20, 40, 60], "do not rise strictly"),
    ("tau_fall_ps", [60, 40, 30, 20, 10], "do not rise strictly"),
    ("polarity", "100", "polarity is not 101 or 010"),
    ("stored_state", 2, "stored state 2 is not 0 or 1"),
    ("output_load_ff", 0.0, "output load 0.0 is not finite and positive"),
    ("output_load_ff", -46.08, "output load -46.08 is not finite and positive"),
    ("output_load_ff", math.nan, "output load nan is not finite and positive"),
    ("output_load_ff", math.inf, "output load inf is not finite and positive"),
], ids=["count", "nan", "inf", "zero", "negative", "repeated_tau", "falling_tau", "polarity", "state",
        "zero_load", "negative_load", "nan_load", "inf_load"])
def test_writer_refuses_a_bad_group(key, value, message):
    groups = copy.deepcopy(QCRIT[DFFH.name])
    groups[0][key] = value
    with pytest.raises(liberty.LibertyError, match=message) as err:
        cell_text(DFFH, qcrit=groups)
    print(err.value)


def test_writer_refuses_a_group_without_an_output_load():
    groups = copy.deepcopy(QCRIT[DFFH.name])
    del groups[1]["output_load_ff"]
    with pytest.raises(liberty.LibertyError, match=f"{DFFH.name}: critical charge of MH_010: no output load"):
        cell_text(DFFH, qcrit=groups)


def test_writer_refuses_two_groups_of_one_node_and_polarity():
    groups = copy.deepcopy(QCRIT[DFFH.name])
    groups[2]["node"] = "MH"
    with pytest.raises(liberty.LibertyError, match="MH_101: two groups of the same node, polarity and held levels"):
        cell_text(DFFH, qcrit=groups)


@pytest.mark.parametrize("old, new, message", [
    ('      ocf_stored_state : 0;\n', "", "no ocf_stored_state"),
    ('ocf_qcrit_fc : "1.207, 1.1893, 1.1766, 1.1702, 1.1698";', 'ocf_qcrit_fc : "1.207, 1.1893, 1.1766, 1.1702";',
     "5 fall constants and 4 charges"),
    ('ocf_qcrit_fc : "1.207, 1.1893,', 'ocf_qcrit_fc : "1.207, 1.18.93,', "a number cannot be read"),
    ("ocf_stored_state : 0;\n      ocf_tau_rise_ps : 2;", "ocf_stored_state : 0;\n      ocf_tau_rise_ps : fast;",
     "a number cannot be read"),
    ("      ocf_output_load_ff : 46.08;\n      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207",
     "      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207", "no ocf_output_load_ff"),
    ("ocf_output_load_ff : 46.08;\n      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207",
     "ocf_output_load_ff : heavy;\n      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207",
     "a number cannot be read"),
    ("ocf_output_load_ff : 46.08;\n      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207",
     "ocf_output_load_ff : inf;\n      ocf_tau_fall_ps : \"10, 20, 30, 40, 60\";\n      ocf_qcrit_fc : \"1.207",
     "a number cannot be read"),
], ids=["missing", "count", "charge", "tau_rise", "missing_load", "garbled_load", "infinite_load"])
def test_garbled_critical_charge_fails(tmp_path, old, new, message):
    path = qcrit_unit(tmp_path, DFFH)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(liberty.LibertyError, match=message) as err:
        liberty.read_qcrit(path, DFFH.name)
    print(err.value)
    assert str(path) in str(err.value) and DFFH.name in str(err.value) and "MH_010" in str(err.value)


def test_opensta_and_yosys_read_critical_charge_quietly(tmp_path):
    path = qcrit_unit(tmp_path, DFFH)
    output = opensta(tmp_path, [path], [report_lib_cell(DFFH)])
    assert_quiet(output)
    assert " CLK -> QN\n  Reg Clk to Q\n" in output
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types" in output


def test_merged_library_keeps_each_cells_critical_charge(tmp_path):
    paths = [qcrit_unit(tmp_path / CORNER.name, cell) for cell in (DFFH, DFFL)]
    out = liberty.merge(paths, tmp_path / "ocf_tt_0p70v_25c.lib", CORNER.name, "pytest")
    text = out.read_text()
    assert text.count(QCRIT_DEFINES) == 1
    for cell in (DFFH, DFFL):
        assert liberty.read_qcrit(out, cell.name) == QCRIT[cell.name]

    # read the merged library with both tools
    assert_quiet(opensta(tmp_path, [out]))
    output = run_tool(["yosys", "-p", f"read_liberty -lib {out}"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 2 cell types" in output
    print("two cells with critical charge in one library, read quietly")


def test_every_critical_charge_attribute_is_declared_in_the_header(tmp_path):
    # OpenSTA and Yosys read an undeclared user attribute without a word, so the declarations are compared here
    print("each ocf_ attribute of a written group against the header's define lines")
    text = qcrit_unit(tmp_path, DFFH).read_text()
    assert re.search(r"^  define_group \(ocf_critical_charge, cell\);$", text, re.M)
    declared = dict(re.findall(r"^  define \((ocf_\w+), ocf_critical_charge, (\w+)\);$", text, re.M))
    used = set(re.findall(r"^      (ocf_\w+) :", text, re.M))
    assert used and used <= set(declared)
    kinds = {"ocf_storage_node": "string", "ocf_polarity": "string", "ocf_when": "string", "ocf_stored_state": "integer",
             "ocf_tau_rise_ps": "float", "ocf_output_load_ff": "float", "ocf_tau_fall_ps": "string",
             "ocf_qcrit_fc": "string",
             "ocf_qcrit_rises_with_tau_fall": "boolean"}
    assert declared == kinds


def test_groups_under_held_levels_carry_them_and_read_back(tmp_path):
    low, high = ({**QCRIT[DFFH.name][2], "held": (("SE", level),)} for level in (0, 1))
    path = qcrit_unit(tmp_path, SDFH, {SDFH.name: [low, high]})
    text = path.read_text()
    assert '    ocf_critical_charge (SH_101_SE0) {\n      ocf_storage_node : "SH";\n      ocf_polarity : "101";\n' \
           '      ocf_when : "!SE";\n      ocf_stored_state :' in text
    assert 'ocf_critical_charge (SH_101_SE1) {' in text and 'ocf_when : "SE";' in text
    assert liberty.read_qcrit(path, SDFH.name) == [low, high]
    print("SH 101 written under !SE and SE, read back with its held levels")


@pytest.mark.parametrize("held, message", [
    ((("SE", 0), ("SE", 1)), "held levels"), ((("QN", 1),), "held levels"), ((("SE", 2),), "held levels")],
    ids=["twice", "output", "level"])
def test_writer_refuses_bad_held_levels(tmp_path, held, message):
    with pytest.raises(liberty.LibertyError, match=message):
        qcrit_unit(tmp_path, SDFH, {SDFH.name: [{**QCRIT[DFFH.name][2], "held": held}]})


@pytest.mark.parametrize("old, new, message", [
    ('ocf_when : "SE";', 'ocf_when : "SE | D";', "ocf_when: condition 'SE | D' is not pins"),
    ('ocf_when : "SE";', 'ocf_when : "";', "ocf_when is empty"),
    ('ocf_when : "SE";', 'ocf_when : "SE";\n      ocf_when : "!SE";', "two ocf_when attributes"),
], ids=["garbled", "empty", "twice"])
def test_garbled_held_levels_fail_to_read(tmp_path, old, new, message):
    path = qcrit_unit(tmp_path, SDFH, {SDFH.name: [{**QCRIT[DFFH.name][2], "held": (("SE", 1),)}]})
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.read_qcrit(path, SDFH.name)


def test_sdf_cond_follows_the_when_of_its_entry(tmp_path):
    entries = tuple(replace(entry, sdf_cond=f"adacond{k}") for k, entry in enumerate(SDFH.constrained))
    path = write_unit(tmp_path, replace(SDFH, constrained=entries), tables=constraint_tables(SDFH))
    found = re.findall(r'when : "([^"]*)";\n\s*sdf_cond : "([^"]*)";', path.read_text())
    print(found)
    # each entry's setup and hold groups, in the order of the pins
    assert found == [("!SE & !SI", "adacond0")] * 2 + [("!D & SE", "adacond1")] * 2 + \
        [("!D & SI", "adacond2")] * 2 + [("D & !SI", "adacond3")] * 2
    assert "sdf_cond" not in write_unit(tmp_path / "bare", SDFH, tables=constraint_tables(SDFH)).read_text()
