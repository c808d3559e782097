"""Timed paths against ngspice"""

import dataclasses
import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ocf import liberty, paths
from ocf.measure import MeasureError, crossing, slew
from ocf.specs import read_corner_files

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
SPEC = ROOT / "paths" / "gate_dffh_dhl_dffl.toml"
SECOND = ROOT / "paths" / "gate_dffl_dll_dffh.toml"
TT = {c.name: c for c in read_corner_files(paths.CORNER_SPECS)}["tt_0p70v_25c"]
LAUNCH = "DFFHQNx1_ASAP7_75t_R"


def merged(folder, corner="tt_0p70v_25c", leave_out=()):
    """The corner's committed per-cell libraries merged into one, as python -m ocf merge writes it."""
    units = [path for path in sorted((ROOT / "lib" / corner).glob("*.lib")) if path.stem not in leave_out]
    out = Path(folder) / f"ocf_{corner}.lib"
    liberty.merge(units, out, corner, "pytest")
    return out


def row(spice, sta, edge="fall", pin="capture/D"):
    return {"path": "p", "cycle": 2, "pin": pin, "edge": edge, "spice_ps": spice, "sta_ps": sta,
            "error": (sta - spice) / spice if spice else None, "slack_ps": 800.0, "liberty_ps": sta}


# gate

@pytest.mark.parametrize("sta, passed", [
    (109.99, True), (110.01, False), (90.01, True), (89.99, False), (110.0, True), (90.0, True)])
def test_gate_bound_is_ten_percent_of_ngspice(sta, passed):
    worst, ok = paths.gate([row(100.0, sta)])
    print(f"ngspice 100 ps, OpenSTA {sta} ps: {'pass' if ok else 'fail'}")
    assert ok is passed
    assert worst["sta_ps"] == sta


def test_gate_picks_the_worst_in_both_orders():
    small, large = row(100.0, 105.0), row(200.0, 182.0, pin="other/D")
    for rows in ([small, large], [large, small]):
        worst, ok = paths.gate(rows)
        assert worst is large and ok
    failing = row(50.0, 55.1, pin="late/D")
    for rows in ([small, failing], [failing, small]):
        worst, ok = paths.gate(rows)
        assert worst is failing and not ok


def test_gate_refuses_what_it_cannot_judge():
    with pytest.raises(paths.PathError, match="no endpoint"):
        paths.gate([])
    with pytest.raises(paths.PathError, match="cannot be compared"):
        paths.gate([row(0.0, 10.0)])


@pytest.mark.parametrize("sta, status", [(110.01, 1), (109.99, 0)])
def test_command_fails_just_past_the_bound(tmp_path, monkeypatch, capsys, sta, status):
    record = {"endpoints": [row(100.0, 100.0, "rise"), row(100.0, sta, "fall")], "stages": [], "cpu_s": 0.0,
              "cached": 0}
    monkeypatch.setattr(paths, "plan_corner",
                        lambda corner, specs, *args: (None, {spec.name: (None, None) for spec in specs}))
    monkeypatch.setattr(paths.pool, "run", lambda decks, **kwargs: [None] * len(decks))
    monkeypatch.setattr(paths, "finish_corner", lambda *args: record)
    code = paths.main(["--build", str(tmp_path), "paths", "--corner", TT.name, "--paths", str(SPEC)])
    out = capsys.readouterr().out
    print(out)
    assert code == status
    assert ("FAIL, over 10%" in out) == bool(status)
    assert (tmp_path / "paths" / TT.name / "paths.csv").is_file()


def test_hand_sum_gate_catches_a_liberty_sum_off_opensta():
    near, off = row(100.0, 100.0), row(100.0, 100.0)
    near["liberty_ps"] = 100.05
    off["liberty_ps"] = 100.2
    assert paths.hand_sum_gate([near, off]) == [off]
    passed, line = paths.verdict("tt_0p70v_25c", [row(100.0, 100.0, "rise"), off])
    assert not passed and "Liberty sum" in line


# OpenSTA report

def test_report_is_read():
    sections = paths.read_report(CASES / "sta_tt_0p70v_25c.log")
    spec = paths.read_path(SPEC)
    arrival, report = paths.sta_arrival(sections, spec, "capture/D", "fall", "check")
    assert arrival == pytest.approx(130.7465)
    assert report.slack == pytest.approx(886.1450)
    assert paths.sta_arrival(sections, spec, "gate/GCLK", "rise")[0] == pytest.approx(28.1813)
    assert paths.sta_arrival(sections, spec, "launch/QN", "fall")[0] == pytest.approx(90.9944)
    assert [r.pin for r in report.rows] == ["CLK", "gate/GCLK", "latch/CLK", "latch/D", "latch/Q", "capture/D"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no OpenSTA report"):
        paths.read_report(tmp_path / "gate_dffh_dhl_dffl.sta.log")


def test_garbled_row_fails():
    with pytest.raises(paths.PathError, match=r"line 51: cannot read '2\.5431 .*39\.75\?1"):
        paths.read_report(CASES / "sta_garbled_row.log")


def test_missing_section_fails():
    sections = paths.read_report(CASES / "sta_no_fall_check.log")
    with pytest.raises(paths.PathError, match="no check section of capture/D fall"):
        paths.sta_arrival(sections, paths.read_path(SPEC), "capture/D", "fall", "check")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ocf-done\n", ""), "cut short"),
    (lambda text: text.replace("ocf-done", "Warning: nokit.lib line 1, library nokit not found.\nocf-done"),
     "OpenSTA reports 'Warning"),
    (lambda text: text.replace("ocf-end\n", "", 1), "repeats|has no end"),
    (lambda text: text.replace("Path Type: max\n", "", 1), "'Path Type:' expected"),
    (lambda text: text.replace("   slack (MET)", "   slack (nokit)", 1), "cannot read"),
    (lambda text: text.replace("      Cap      Slew", "      Cap      Slue", 1), "column heads"),
    (lambda text: "stray line\n" + text, "outside a section"),
])
def test_broken_report_fails(tmp_path, edit, message):
    log = tmp_path / "broken.sta.log"
    text = (CASES / "sta_tt_0p70v_25c.log").read_text()
    changed = edit(text)
    assert changed != text
    log.write_text(changed)
    with pytest.raises(paths.PathError, match=message):
        paths.read_report(log)


def test_no_path_found_fails(tmp_path):
    text = (CASES / "sta_tt_0p70v_25c.log").read_text()
    start = text.index("ocf-section arrival latch/Q fall\n") + len("ocf-section arrival latch/Q fall\n")
    end = text.index("ocf-end", start)
    log = tmp_path / "empty.sta.log"
    log.write_text(text[:start] + "No paths found.\n" + text[end:])
    with pytest.raises(paths.PathError, match="no path to latch/Q fall"):
        paths.sta_arrival(paths.read_report(log), paths.read_path(SPEC), "latch/Q", "fall")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    script = tmp_path / "path.tcl"
    script.write_text("exit\n")
    with pytest.raises(paths.PathError, match="not on PATH"):
        paths.run_sta(script, tmp_path / "path.sta.log")


# path specs and netlists

def test_netlists_of_the_spec():
    spec = paths.read_path(SPEC)
    verilog = paths.verilog_text(spec)
    print(verilog)
    assert "ICGx2_ASAP7_75t_R gate (.CLK(CLK), .ENA(1'b1), .GCLK(gclk), .SE(1'b0));" in verilog
    lines = paths.instance_lines(spec)
    assert lines[0] == "xgate vss vdd vdd vss clk gclk ICGx2_ASAP7_75t_R"
    assert lines[3] == "xcapture vss vdd gclk q2 out DFFLQNx2_ASAP7_75t_R"
    assert paths.capacitor_lines(spec) == ["cw_gclk gclk 0 3e-15", "cw_q1 q1 0 1.5e-15", "cw_q2 q2 0 2e-15",
                                           "cl_out out 0 2e-15"]


def test_second_path_launches_on_the_falling_edge():
    spec = paths.read_path(SECOND)
    times = paths.schedule(spec)
    assert times["launches"] == [2000.0, 4000.0, 6000.0]
    assert times["captures"] == [3000.0, 5000.0, 7000.0]
    assert times["rises"][-1] == 7000.0 and times["stop"] == 8000.0


def test_ramps_cross_the_threshold_on_time():
    spec = paths.read_path(SPEC)
    thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library("tt")))
    clock, data = paths.sources(spec, 0.7, thresholds)
    times = paths.schedule(spec)
    for line, rises, falls, slew_ps in ((clock, times["rises"], times["falls"], spec.clock_slew_ps),
                                        (data, [times["changes"][1]], [times["changes"][2]], spec.data_slew_ps)):
        values = [float(v) for v in re.search(r"pwl\((.*)\)", line).group(1).split()]
        t, v = np.array(values[0::2]), np.array(values[1::2])
        for edge, nominal in [("rise", x) for x in rises] + [("fall", x) for x in falls]:
            window = (nominal * 1e-12 - 100e-12, nominal * 1e-12 + 100e-12)
            assert crossing(t, v, 0.35, edge, *window) == pytest.approx(nominal * 1e-12, abs=1e-16)
            assert slew(t, v, 0.07, 0.63, edge, *window) == pytest.approx(slew_ps * 1e-12, abs=1e-16)


@pytest.mark.parametrize("old, new, message", [
    ('launch_edge = "rise"\n', "", "launch_edge"),
    ("gclk = 3.0", "nokit_net = 3.0", r"\[wires\] nokit_net"),
    ('pin = "capture/D"', 'pin = "capture/CLK"', "not on the net of the last stage"),
    ('"latch/Q"]', '"latch/Q", "gate/ENA"]', "gate/ENA is tied"),
    ("DIN = [0, 1, 0]", "DIN = [0, 1]", "three or more"),
    ('name = "latch"', 'name = "gate"', "instance name repeats"),
])
def test_bad_spec_fails(tmp_path, old, new, message):
    text = SPEC.read_text()
    assert old in text
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(paths.PathError, match=message):
        paths.read_path(broken)


def test_floating_port_fails(tmp_path):
    broken = tmp_path / "floating.toml"
    broken.write_text(SPEC.read_text().replace(', SE = "0"', ""))
    with pytest.raises(paths.PathError, match="port SE of gate would float"):
        paths.instance_lines(paths.read_path(broken))


def test_absent_cell_fails_naming_cell_and_corner(tmp_path, capsys):
    merged(tmp_path / "libs", leave_out=("DLLx2_ASAP7_75t_R",))
    code = paths.main(["--build", str(tmp_path / "build"), "paths", "--corner", TT.name, "--paths", str(SECOND),
                       "--libs", str(tmp_path / "libs")])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert re.search(r"FAIL.*DLLx2_ASAP7_75t_R is not in the library of tt_0p70v_25c", out)


def test_cell_outside_the_kit_fails(tmp_path, capsys):
    spec = tmp_path / "nokit.toml"
    spec.write_text(SPEC.read_text().replace(f'cell = "{LAUNCH}"', 'cell = "DFFHQNx1_nokit"'))
    code = paths.main(["--build", str(tmp_path / "build"), "paths", "--corner", TT.name, "--paths", str(spec),
                       "--libs", str(tmp_path)])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "DFFHQNx1_nokit" in err


# ngspice measurement

def test_one_crossing_in_the_window():
    t = np.linspace(0, 100e-12, 101)
    levels = {"rise": 50, "fall": 50}
    step = np.where(t < 40e-12, 0.0, 0.7)
    edge, when = paths.only_crossing(t, step, 0.7, levels, 0, 100e-12, "q1")
    assert edge == "rise" and 39e-12 < when < 40e-12
    with pytest.raises(MeasureError, match="q1: one crossing expected .* found none"):
        paths.only_crossing(t, np.zeros_like(t), 0.7, levels, 0, 100e-12, "q1")
    glitch = np.where((t > 40e-12) & (t < 60e-12), 0.7, 0.0)
    with pytest.raises(MeasureError, match=r"found rise at 40\.5 ps, fall at 59\.5 ps"):
        paths.only_crossing(t, glitch, 0.7, levels, 0, 100e-12, "q1")


# hand sum

def sta_sections(folder, lib_path):
    spec = paths.read_path(SPEC)
    verilog = folder / f"{spec.name}.v"
    verilog.write_text(paths.verilog_text(spec))
    script = folder / f"{spec.name}.tcl"
    script.write_text(paths.sta_script(spec, TT.name, lib_path, verilog))
    log = folder / f"{spec.name}.sta.log"
    paths.run_sta(script, log)
    return spec, paths.read_report(log)


def scaled_table(text, cell, table, factor):
    """The library text with the first table of that name inside the cell scaled."""
    start = text.index(f"cell ({cell})")
    begin = text.index(f"{table} (", start)
    values = text.index("values (", begin)
    end = text.index(");", values)
    scaled = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[values:end])
    return text[:values] + scaled + text[end:]


def test_hand_sum_of_the_tables_equals_opensta(tmp_path):
    lib_path = merged(tmp_path)
    spec, sections = sta_sections(tmp_path, lib_path)
    sums = {}
    for edges in (("rise", "fall", "fall"), ("rise", "rise", "rise")):
        figures = paths.hand_sum(spec, lib_path, edges)
        for figure in figures:
            print(f"{figure['pin']} {figure['edge']}: slew {figure['input_slew_ps']:.3f} ps, "
                  f"load {figure['load_ff']:.4f} fF, delay {figure['delay_ps']:.4f} ps, "
                  f"arrival {figure['arrival_ps']:.4f} ps")
        sta, _ = paths.sta_arrival(sections, spec, "capture/D", edges[-1], "check")
        sums[edges[-1]] = figures[-1]["arrival_ps"]
        print(f"capture/D {edges[-1]}: Liberty sum {sums[edges[-1]]:.4f} ps, OpenSTA {sta:.4f} ps")
        assert abs(sums[edges[-1]] - sta) <= paths.HAND_SUM_BOUND * sta

    # the other edge's sum lies outside the bound
    fall, _ = paths.sta_arrival(sections, spec, "capture/D", "fall", "check")
    assert abs(sums["rise"] - fall) > paths.HAND_SUM_BOUND * fall


def test_hand_sum_catches_a_doubled_table_and_a_swapped_edge(tmp_path):
    lib_path = merged(tmp_path)
    spec, sections = sta_sections(tmp_path, lib_path)
    fall, _ = paths.sta_arrival(sections, spec, "capture/D", "fall", "check")
    text = lib_path.read_text()

    # double the launching flop's delay to a falling output
    doubled = tmp_path / "doubled.lib"
    doubled.write_text(scaled_table(text, LAUNCH, "cell_fall", 2.0))
    wrong = paths.hand_sum(spec, doubled, ("rise", "fall", "fall"))[-1]["arrival_ps"]
    print(f"doubled cell_fall: Liberty sum {wrong:.4f} ps against OpenSTA {fall:.4f} ps")
    assert abs(wrong - fall) > paths.HAND_SUM_BOUND * fall

    # make the launching flop fall-edge triggered
    start = text.index(f"cell ({LAUNCH})")
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text[:start] + text[start:].replace("timing_type : rising_edge;",
                                                          "timing_type : falling_edge;", 1))
    with pytest.raises(paths.PathError, match="launch/QN fall comes from a fall of CLK"):
        paths.hand_sum(spec, swapped, ("rise", "fall", "fall"))


# whole check, one ngspice run

def test_real_path_at_tt_slow(tmp_path, capsys):
    # slow: one ngspice run of four cells over 7 ns, about 20 s on one core
    started = time.monotonic()
    merged(tmp_path / "libs")
    code = paths.main(["--build", str(tmp_path / "build"), "paths", "--corner", TT.name, "--paths", str(SPEC),
                       "--libs", str(tmp_path / "libs")])
    out = capsys.readouterr().out
    print(out)
    print(f"one path at {TT.name} in {time.monotonic() - started:.1f} s")
    assert code == 0
    rows = [line for line in (tmp_path / "build" / "paths" / TT.name / "paths.csv").read_text().splitlines()
            if line.startswith("endpoint,")]
    assert sorted(line.split(",")[4] for line in rows) == ["fall", "rise"]
    assert all(abs(float(line.split(",")[7])) <= paths.BOUND for line in rows)


# stage gate

def stage(spice, sta, pin="gate/GCLK"):
    return {"path": "p", "cycle": 2, "pin": pin, "edge": "rise", "spice_stage_ps": spice, "sta_stage_ps": sta,
            "stage_error": (sta - spice) / spice if spice else None}


@pytest.mark.parametrize("sta, passed", [(24.99, True), (25.01, False), (15.01, True), (14.99, False),
                                         (40.0, False), (10.0, False)])
def test_stage_gate_bound_is_a_quarter_of_ngspice(sta, passed):
    # a stage of 20 ps in ngspice: twice or half the table fails, as does anything past 25%
    assert (paths.stage_gate([stage(20.0, sta)]) == []) == passed


def test_stage_gate_finds_the_stage_off_in_either_order():
    near, off = stage(20.0, 21.0, "launch/QN"), stage(20.0, 30.0, "gate/GCLK")
    assert paths.stage_gate([near, off]) == [off]
    assert paths.stage_gate([off, near]) == [off]
    passed, line = paths.verdict("tt_0p70v_25c", [row(100.0, 100.0, "rise"), row(100.0, 100.0)], [near, off])
    assert not passed and "gate/GCLK rise +50.0%" in line
    print(line)


def test_stage_gate_refuses_what_it_cannot_judge():
    with pytest.raises(paths.PathError, match="cannot be compared"):
        paths.stage_gate([stage(0.0, 10.0)])
    with pytest.raises(paths.PathError, match="cannot be compared"):
        paths.stage_gate([{**stage(20.0, 10.0), "sta_stage_ps": float("nan")}])


# the ngspice options of a path's cells

def test_path_sets_the_options_of_its_cells(tmp_path):
    from ocf import specs
    cells = {cell.name: cell for cell in specs.read_cells(paths.CELLS_FILE)}
    spec = SimpleNamespace(source="nokit.toml", cells=["DFFHQNx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R"])
    assert paths.path_options(spec, cells, "ss_0p63v_m40c") == "abstol=1e-11"
    assert paths.path_options(spec, cells, "tt_0p70v_25c") == ""
    clash = {**cells, "DFFHQNx1_ASAP7_75t_R": dataclasses.replace(cells["DFFHQNx1_ASAP7_75t_R"],
                                                                   options=(("ss_0p63v_m40c", "abstol=1e-10"),))}
    with pytest.raises(paths.PathError, match="abstol to"):
        paths.path_options(spec, clash, "ss_0p63v_m40c")
