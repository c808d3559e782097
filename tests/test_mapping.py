"""Yosys mapping check tests"""

import copy
import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from ocf import liberty, mapping
from ocf.specs import read_cells, read_corner_files

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mapping"
CELLS = read_cells(ROOT / "cells.toml")
TT = {c.name: c for c in read_corner_files([ROOT / "corners" / "reference.toml"])}["tt_0p70v_25c"]
DFFH = "DFFHQNx1_ASAP7_75t_R"
WRITTEN = {c.name for c in CELLS}
COMBINATIONAL = {"INVx1_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R", "NOR4xp25_ASAP7_75t_R",
                 "XNOR2xp5_ASAP7_75t_R"}
CLOCKS = mapping.clock_pins("counter_rise", CELLS)


def merged(folder, leave_out=(), extra=""):
    """The merged library of tt_0p70v_25c from the committed units, as python -m ocf merge writes it."""
    paths = [p for p in sorted((ROOT / "lib" / TT.name).glob("*.lib")) if p.stem not in leave_out]
    out = liberty.merge(paths, Path(folder) / f"ocf_{TT.name}.lib", TT.name, "tests/test_mapping.py")
    if extra:
        text = out.read_text()
        end = text.rstrip().rfind("}")
        out.write_text(text[:end] + extra + "}\n")
    return out


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return merged(tmp_path_factory.mktemp("lib"))


def counter_case():
    return json.loads((CASES / "counter_rise.json").read_text())


def judged(data, tmp_path):
    path = tmp_path / "counter_rise.json"
    path.write_text(json.dumps(data))
    netlist = mapping.read_netlist(path, "counter_rise")
    counts, problems = mapping.judge(netlist, "counter_rise", CLOCKS, WRITTEN, COMBINATIONAL)
    print(problems)
    return counts, problems


def flops(data):
    cells = data["modules"]["counter_rise"]["cells"]
    return [name for name, cell in cells.items() if cell["type"] == DFFH]


def test_the_case_passes(tmp_path):
    counts, problems = judged(counter_case(), tmp_path)
    assert counts[DFFH] == 4 and problems == []


def test_netlist_missing_one_flop_fails(tmp_path):
    data = counter_case()
    del data["modules"]["counter_rise"]["cells"][flops(data)[0]]
    _, problems = judged(data, tmp_path)
    assert problems == [f"{DFFH}: 3 mapped, expected 4"]


def test_leftover_dff_fails(tmp_path):
    data = counter_case()
    data["modules"]["counter_rise"]["cells"][flops(data)[0]]["type"] = "$_DFF_P_"
    _, problems = judged(data, tmp_path)
    assert "1 unmapped $_DFF_P_" in problems


@pytest.mark.parametrize("cell, problem", [
    (DFFH, f"{DFFH}: 5 mapped, expected 4"),
    ("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R: 1 mapped, expected 0"),
    ("INVx1_nokit", "cell INVx1_nokit is in none of the libraries"),
])
def test_extra_or_wrong_cell_fails(tmp_path, cell, problem):
    data = counter_case()
    cells = data["modules"]["counter_rise"]["cells"]
    cells["extra"] = copy.deepcopy(cells[flops(data)[0]])
    cells["extra"]["type"] = cell
    _, problems = judged(data, tmp_path)
    assert problem in problems


def test_flop_off_the_clock_port_fails(tmp_path):
    data = counter_case()
    data["modules"]["counter_rise"]["cells"][flops(data)[0]]["connections"]["CLK"] = [3]
    _, problems = judged(data, tmp_path)
    assert len(problems) == 1 and "pin CLK is not on port clk" in problems[0]


def renamed(module):
    return {"counter_fall": module}


def unclocked(module):
    del module["ports"]["clk"]
    return {"counter_rise": module}


def untyped(module):
    del next(iter(module["cells"].values()))["type"]
    return {"counter_rise": module}


@pytest.mark.parametrize("change, message", [
    (renamed, "modules counter_fall, expected counter_rise alone"),
    (unclocked, "no one-bit input port clk"),
    (untyped, "has no type or no connections"),
])
def test_unexpected_netlist_fails(tmp_path, change, message):
    data = counter_case()
    data["modules"] = change(data["modules"]["counter_rise"])
    path = tmp_path / "counter_rise.json"
    path.write_text(json.dumps(data))
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_netlist(path, "counter_rise")


@pytest.mark.parametrize("path, message", [
    (CASES / "garbled.json", "not a Yosys JSON netlist"),
    (CASES / "nokit.json", "Yosys wrote no netlist"),
])
def test_garbled_or_missing_netlist_fails(path, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_netlist(path, "counter_rise")


def test_cell_list_must_agree_with_the_design():
    cells = [replace(c, active_edge="fall") if c.name == DFFH else c for c in CELLS]
    with pytest.raises(mapping.MappingError, match="the design needs a flip-flop on the rise edge"):
        mapping.clock_pins("counter_rise", cells)


def test_each_design_maps_at_tt(tmp_path, library, capsys):
    print("running yosys on the four designs at tt_0p70v_25c")
    code = mapping.main(["--build", str(tmp_path), "--libs", str(library.parent), "--corner", TT.name])
    output = capsys.readouterr().err
    print(output)
    assert code == 0
    assert f"tt_0p70v_25c counter_rise: PASS, {DFFH} 4," in output
    assert "tt_0p70v_25c counter_fall: PASS, DFFLQNx2_ASAP7_75t_R 4," in output
    assert "tt_0p70v_25c latch_register_high: PASS, DHLx1_ASAP7_75t_R 4\n" in output
    assert "tt_0p70v_25c latch_register_low: PASS, DLLx2_ASAP7_75t_R 4\n" in output


def test_missing_written_library_fails_every_design(tmp_path, capsys):
    code = mapping.main(["--build", str(tmp_path), "--libs", str(tmp_path / "nokit"), "--corner", TT.name])
    output = capsys.readouterr().err
    print(output)
    assert code == 1
    for design in mapping.DESIGNS:
        assert f"tt_0p70v_25c {design}: FAIL, no netlist" in output
    assert "written library not found" in output


def test_missing_kit_library_fails(tmp_path, library):
    results = mapping.check_corner(TT, library, tmp_path / "run", CELLS, kit_dir=tmp_path / "nokit")
    assert [r.passed for r in results] == [False] * 4
    assert "expected one SIMPLE RVT library of process 'tt'" in results[0].problems[0]


def test_missing_design_fails(tmp_path, library):
    designs = tmp_path / "designs"
    shutil.copytree(mapping.DESIGNS_DIR, designs)
    (designs / "latch_register_low.v").unlink()
    result, = mapping.check_corner(TT, library, tmp_path / "run", CELLS, ["latch_register_low"], designs)
    assert result.problems == [f"{designs / 'latch_register_low.v'}: design not found"]


def test_missing_yosys_fails(tmp_path, library, monkeypatch):
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None)
    result, = mapping.check_corner(TT, library, tmp_path / "run", CELLS, ["counter_rise"])
    assert result.problems == ["yosys is not on PATH"]


def test_garbled_library_fails_in_yosys(tmp_path, library):
    garbled = tmp_path / library.name
    garbled.write_text(library.read_text()[:5000])
    print("running yosys on a truncated library")
    result, = mapping.check_corner(TT, garbled, tmp_path / "run", CELLS, ["counter_rise"])
    print(result.problems)
    assert len(result.problems) == 1 and result.problems[0].startswith("yosys exited 1 (ERROR")


def test_scan_flop_beside_does_not_take_the_rising_counter(tmp_path):
    # the scan flop's area is the smallest of the library, so dfflibmap would prefer it if it took
    # SDFHx1 for a D flip-flop
    scan = merged(tmp_path, leave_out=["SDFHx1_ASAP7_75t_R"], extra=(CASES / "sdfhx1_cell.lib").read_text())
    print("running yosys with SDFHx1 in the library")
    result, = mapping.check_corner(TT, scan, tmp_path / "run", CELLS, ["counter_rise"])
    assert result.passed, result.problems
    assert result.counts[DFFH] == 4 and "SDFHx1_ASAP7_75t_R" not in result.counts


def test_library_without_dllx2_fails_the_latch_register(tmp_path):
    partial = merged(tmp_path, leave_out=["DLLx2_ASAP7_75t_R"])
    print("running yosys without DLLx2 in the library")
    result, = mapping.check_corner(TT, partial, tmp_path / "run", CELLS, ["latch_register_low"])
    print(result.problems)
    assert result.problems[0] == "DLLx2_ASAP7_75t_R is not in the library"
    assert "DLLx2_ASAP7_75t_R: 0 mapped, expected 4" in result.problems
    assert result.failed and not result.listed


def test_a_left_out_cell_with_its_pending_row_is_a_listed_miss(tmp_path):
    partial = merged(tmp_path, leave_out=["DLLx2_ASAP7_75t_R"])
    rows = {"ocf:liberty:DLLx2_ASAP7_75t_R/tt_0p70v_25c/present"}
    result, = mapping.check_corner(TT, partial, tmp_path / "run", CELLS, ["latch_register_low"], pending=rows)
    assert result.listed == sorted(rows) and not result.passed and not result.failed

    # a row of another corner does not excuse it
    other = {"ocf:liberty:DLLx2_ASAP7_75t_R/ss_0p63v_m40c/present"}
    result, = mapping.check_corner(TT, partial, tmp_path / "again", CELLS, ["latch_register_low"], pending=other)
    assert result.failed and not result.listed


def test_the_row_of_a_left_out_cell_does_not_excuse_a_fault_of_another(tmp_path):
    # DHLx1 written transparent while CLK is low, beside a pending row for the absent DLLx2
    partial = merged(tmp_path, leave_out=["DLLx2_ASAP7_75t_R"])
    text = partial.read_text()
    start = text.index("cell (DHLx1_ASAP7_75t_R)")
    cut = text.index('enable : "CLK"', start)
    partial.write_text(text[:cut] + 'enable : "!CLK"' + text[cut + len('enable : "CLK"'):])
    rows = {"ocf:liberty:DLLx2_ASAP7_75t_R/tt_0p70v_25c/present"}
    results = mapping.check_corner(TT, partial, tmp_path / "run", CELLS, ["latch_register_high", "latch_register_low"],
                                   pending=rows)
    print([(r.design, r.problems, r.listed) for r in results])
    high, low = results
    assert high.failed and not high.listed
    assert low.listed and not low.failed
