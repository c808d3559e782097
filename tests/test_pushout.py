"""Push-out check without the criterion code"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from ocf import characterise, constraints, liberty, pool, pushout, timing
from ocf.measure import MeasureError, crossing, crossings
from ocf.pool import Result
from ocf.raw import read_raw
from ocf.specs import read_cells, read_corner_files

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib"
CELLS = {c.name: c for c in read_cells(ROOT / "cells.toml")}
CORNERS = {c.name: c for c in read_corner_files([ROOT / "corners" / "reference.toml"])}
DFFH = CELLS["DFFHQNx1_ASAP7_75t_R"]
TT = CORNERS["tt_0p70v_25c"]
SETUP_RISE = constraints.Table("setup", "rise")


def measured(delay, captured=True, disturbed=False):
    values = {"delay_ps": delay, "final_v": 0.0 if captured else 0.7, "captured": captured, "disturbed": disturbed}
    return Result("d", "k", values, None, False, 1.0)


@pytest.mark.parametrize("at, short, fails", [
    (measured(54.9), measured(55.2), False),
    (measured(55.1), measured(60.0), True),
    (measured(50.0), measured(None, captured=False), False),
    (measured(50.0), measured(54.0), True),
    (measured(50.0, captured=False), measured(None, captured=False), True),
    (measured(None), measured(None, captured=False), True),
    (measured(50.0), measured(52.0, disturbed=True), False),
    (measured(50.0, disturbed=True), measured(52.0, disturbed=True), True),
])
def test_bound_at_the_value_and_one_ps_short(at, short, fails):
    problems = pushout.judge("D_setup_rising_rise_constraint", 10.0, 55.0, at, short)
    print(problems)
    assert bool(problems) == fails


def test_failed_run_is_a_problem():
    failed = Result("d", "k", None, "ngspice exited 1", False, 1.0)
    assert "ngspice exited 1" in pushout.judge("x", 1.0, 55.0, failed, measured(60.0))[0]


def log(delay, final, away):
    return (f"delay               =  {delay} targ=  1e-9 trig= 2e-9\n"
            f"pushout delay {delay}\npushout final {final}\npushout away {away}\n")


@pytest.mark.parametrize("away, hold, disturbed", [
    (0.0699, True, False), (0.0701, True, True), (0.0701, False, False), (-1, True, False)])
def test_measures_are_read_from_the_log(tmp_path, away, hold, disturbed):
    (tmp_path / "ngspice.out").write_text(log("5.269378e-11", "1.2e-03", away))
    values = pushout.read_measures(tmp_path, None, rail=0.0, vdd=0.7, hold=hold)
    assert values["delay_ps"] == pytest.approx(52.69378) and values["captured"]
    assert values["disturbed"] == disturbed


def test_no_crossing_and_a_wrong_final_level_are_no_capture(tmp_path):
    (tmp_path / "ngspice.out").write_text(log("-1", "6.4e-01", "-1"))
    values = pushout.read_measures(tmp_path, None, rail=0.0, vdd=0.7, hold=True)
    assert values["delay_ps"] is None and not values["captured"] and not values["disturbed"]
    (tmp_path / "ngspice.out").write_text(log("3e-11", "6.4e-01", "-1"))
    assert pushout.read_measures(tmp_path, None, rail=0.7, vdd=0.7, hold=False)["captured"]


@pytest.mark.parametrize("final, captured", [("6.93e-02", True), ("7.07e-02", False)])
def test_final_level_just_inside_and_past(tmp_path, final, captured):
    (tmp_path / "ngspice.out").write_text(log("5e-11", final, "-1"))
    assert pushout.read_measures(tmp_path, None, rail=0.0, vdd=0.7, hold=False)["captured"] == captured


@pytest.mark.parametrize("text", ["", "pushout delay 5e-11\npushout away -1\n", "pushout final garbled\n"])
def test_missing_or_garbled_measure_fails(tmp_path, text):
    (tmp_path / "ngspice.out").write_text(text)
    with pytest.raises(MeasureError):
        pushout.read_measures(tmp_path, None, rail=0.0, vdd=0.7, hold=True)


def test_unit_without_constraint_tables_fails(tmp_path):
    header = liberty.read_header(liberty.shipped_seq_library("tt"))
    caps = {pin: {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5} for pin in ("CLK", "D")}
    lib = tmp_path / "x.lib"
    lib.write_text(liberty.library_text(TT, header, [liberty.cell_text(DFFH, 0.3, caps, (1.0,), None)], "pytest"))
    with pytest.raises(pushout.PushoutError, match="no constraint table"):
        pushout.written_constraints(lib, DFFH)
    with pytest.raises(pushout.PushoutError, match="no arc from CLK to QN"):
        pushout.written_delays(lib, DFFH)
    lib.write_text("library (x) {\n  cell (")
    with pytest.raises(liberty.LibertyError, match="cannot be parsed"):
        pushout.written_delays(lib, DFFH)


def test_reference_from_the_wrong_clock_edge_is_caught(tmp_path):
    print("setup of DFFHQNx1 at one grid point with the reference taken from the write edge, then the push-out deck")
    copy = tmp_path / "copy"
    for name in ("ocf", "decks", "corners"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copyfile(ROOT / "cells.toml", copy / "cells.toml")
    patch = ROOT / "tests" / "faults" / "reference_wrong_edge.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = (
        "import sys\n"
        "from pathlib import Path\n"
        "from ocf import characterise, constraints, liberty, pool, specs\n"
        f"cell = [c for c in specs.read_cells('cells.toml') if c.name == {DFFH.name!r}][0]\n"
        "corner = specs.read_corners('corners/reference.toml')[0]\n"
        "header = liberty.read_header(liberty.shipped_seq_library(corner.process))\n"
        "build = Path(sys.argv[1])\n"
        "netlist = characterise.write_netlist(cell, build / 'netlists')\n"
        "deck = constraints.row_deck(cell, corner, netlist, liberty.thresholds_from_header(header),\n"
        f"    constraints.Table('setup', 'rise'), {pushout.CLOCK_SLEW_PS}, ({pushout.DATA_SLEW_PS},))\n"
        "result = pool.run([deck], 1, build / 'cache', build / 'runs')[0]\n"
        "assert not result.error, result.error\n"
        "print(result.values['points'][0]['value_ps'])\n"
    )
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "build")], cwd=copy, capture_output=True,
                          text=True, timeout=600, env={**os.environ, "PYTHONPATH": str(copy)})
    print(done.stderr[-2000:])
    assert done.returncode == 0
    value = float(done.stdout.split()[-1])

    # time the capture at that value by .measure, against the committed delay table
    lib = ROOT / "lib" / TT.name / f"{DFFH.name}.lib"
    delays = pushout.written_delays(lib, DFFH)
    bound = pushout.LIMIT * delays["cell_fall"]
    netlist = characterise.write_netlist(DFFH, tmp_path / "netlists")
    decks = [pushout.deck(DFFH, TT, netlist, SETUP_RISE, value, "at"),
             pushout.deck(DFFH, TT, netlist, SETUP_RISE, value - pushout.SHORT_PS, "short")]
    at, short = pool.run(decks, 2, tmp_path / "cache", tmp_path / "runs")
    problems = pushout.judge("setup", value, bound, at, short)
    print(f"patched setup {value:g} ps: {at.values}, bound {bound:.2f} ps")
    assert any("at the written" in problem for problem in problems), problems


# latches and the clock gate

DHL = CELLS["DHLx1_ASAP7_75t_R"]
DLL = CELLS["DLLx2_ASAP7_75t_R"]
ICG = CELLS["ICGx2_ASAP7_75t_R"]
SDFH = CELLS["SDFHx1_ASAP7_75t_R"]
GATE_BOUND = (32.5, 35.2)
SE_POSITIVE = constraints.Table("setup", "rise", "SE", (("D", 0), ("SI", 1)))
SE_NEGATIVE = constraints.Table("setup", "rise", "SE", (("D", 1), ("SI", 0)))


@pytest.mark.parametrize("at, short, fails", [
    (measured(27.7), measured(27.8), False),
    (measured(27.8), measured(27.7), True),
    (measured(27.7), measured(27.7), True),
    (measured(27.8), measured(27.8), True),
])
def test_latch_bound_at_the_value_and_one_ps_short(at, short, fails):
    problems = pushout.judge("D_setup_falling_rise_constraint", -15.9, 27.75, at, short, "latch")
    print(problems)
    assert bool(problems) == fails
    assert all("clock-to-output" not in problem for problem in problems)


@pytest.mark.parametrize("cell, table, trigger, clock_start, ports", [
    (DFFH, SETUP_RISE, "trig v(clk) val=0.35 rise=2", "0", "vss vdd clk d out"),
    (DHL, constraints.Table("setup", "rise", "D"), "trig v(d) val=0.35 rise=1", "0.7", "vss vdd clk d out"),
    (DLL, constraints.Table("hold", "rise", "D"), "trig v(d) val=0.35 fall=1", "0", "vss vdd clk d out"),
    (ICG, constraints.Table("setup", "rise", "ENA"), "if 1\n  meas tran rise trig v(clk)", None,
     "vss vdd d vss clk out"),
    (ICG, constraints.Table("hold", "rise", "SE"), "if 0\n", None, "vss vdd vss d clk out"),
    (SDFH, constraints.Table("setup", "rise", "SI"), "trig v(clk) val=0.35 rise=2", "0", "vss vdd clk vdd vss d out"),
    (SDFH, SE_POSITIVE, "trig v(clk) val=0.35 rise=2", "0", "vss vdd clk d vss vdd out"),
    (SDFH, SE_NEGATIVE, "trig v(clk) val=0.35 rise=2", "0", "vss vdd clk d vdd vss out"),
    (SDFH, SE_NEGATIVE, "meas tran settled when v(out)=0.665 ", "0", "vss vdd clk d vdd vss out"),
    (SDFH, SE_POSITIVE, "meas tran settled when v(out)=0.035 ", "0", "vss vdd clk d vss vdd out"),
])
def test_deck_edges_and_held_pins(cell, table, trigger, clock_start, ports):
    text = pushout.deck(cell, TT, Path("cell.sp"), table, 10.0, "x").text
    print(text.split(".control")[1])
    assert trigger in text
    assert clock_start is None or f".param c0={clock_start} " in text
    assert cell.kind == "clock-gate" or re.search(r"meas tran settled when .* (rise|fall)=1\n", text)
    assert f"\nx1 {ports} {cell.name}\n" in text


def gate_measured(rise=32.4, fall=32.0, high=0.669, enabled=True, peak=0.004):
    if enabled:
        values = {"enabled": True, "rise_ps": rise, "fall_ps": fall, "high_v": high, "held": high >= 0.63}
    else:
        values = {"enabled": False, "peak_v": peak, "held": peak <= 0.07}
    return Result("d", "k", values, None, False, 1.0)


@pytest.mark.parametrize("at, short, fails", [
    (gate_measured(rise=32.49), gate_measured(rise=32.51), False),
    (gate_measured(rise=32.51), gate_measured(rise=32.49), True),
    (gate_measured(fall=35.19), gate_measured(fall=35.21), False),
    (gate_measured(fall=35.21), gate_measured(fall=35.19), True),
    (gate_measured(high=0.631), gate_measured(high=0.629), False),
    (gate_measured(high=0.629), gate_measured(high=0.631), True),
    (gate_measured(), gate_measured(rise=None), False),
    (gate_measured(fall=None), gate_measured(rise=40.0), True),
    (gate_measured(), gate_measured(), True),
])
def test_enabled_gate_bounds_at_the_value_and_one_ps_short(at, short, fails):
    problems = pushout.judge("ENA_setup_rising_rise_constraint", 59.7, GATE_BOUND, at, short, "clock-gate")
    print(problems)
    assert bool(problems) == fails


@pytest.mark.parametrize("at, short, fails", [
    (gate_measured(enabled=False, peak=0.069), gate_measured(enabled=False, peak=0.071), False),
    (gate_measured(enabled=False, peak=0.071), gate_measured(enabled=False, peak=0.069), True),
    (gate_measured(enabled=False, peak=0.004), gate_measured(enabled=False, peak=0.004), True),
    (gate_measured(enabled=False, peak=0.72), gate_measured(enabled=False, peak=0.72), True),
])
def test_disabled_gate_low_at_the_value_and_not_one_ps_short(at, short, fails):
    problems = pushout.judge("ENA_hold_rising_rise_constraint", -52.5, None, at, short, "clock-gate")
    print(problems)
    assert bool(problems) == fails


def gate_log(rise, fall, high, peak):
    """The tail of a clock-gate deck's ngspice output, its own measures printed before the echoed ones."""
    return (f"No. of Data Rows : 1489\n"
            f"rise                =  {rise} targ=  8.906563e-10 trig=  8.572925e-10\n"
            f"fall                =  {fall} targ=  1.209494e-09 trig=  1.177452e-09\n"
            f"high                =  {high} at=  8.999800e-10\n"
            f"pushout rise {rise}\npushout fall {fall}\npushout high {high}\npushout peak {peak}\n"
            "ngspice-45 done\n")


@pytest.mark.parametrize("high, held", [("0.630001", True), ("0.629999", False), ("-1", False)])
def test_enabled_gate_measures_are_read_from_the_log(tmp_path, high, held):
    (tmp_path / "ngspice.out").write_text(gate_log("3.24475E-11", "3.20409E-11", high, "-1"))
    values = pushout.read_gate_measures(tmp_path, None, vdd=0.7, enabled=True)
    assert values["rise_ps"] == pytest.approx(32.4475) and values["fall_ps"] == pytest.approx(32.0409)
    assert values["held"] == held


def test_enabled_gate_without_a_gclk_edge_has_no_delay(tmp_path):
    (tmp_path / "ngspice.out").write_text(gate_log("-1", "-1", "-1", "-1"))
    values = pushout.read_gate_measures(tmp_path, None, vdd=0.7, enabled=True)
    assert values["rise_ps"] is None and values["fall_ps"] is None and not values["held"]
    assert pushout.judge("x", 1.0, GATE_BOUND, Result("d", "k", values, None, False, 1.0),
                         gate_measured(rise=40.0), "clock-gate")


@pytest.mark.parametrize("peak, held", [("0.0699", True), ("0.0701", False)])
def test_disabled_gate_peak_is_read_from_the_log(tmp_path, peak, held):
    (tmp_path / "ngspice.out").write_text(gate_log("-1", "-1", "-1", peak))
    values = pushout.read_gate_measures(tmp_path, None, vdd=0.7, enabled=False)
    assert values["peak_v"] == pytest.approx(float(peak)) and values["held"] == held


@pytest.mark.parametrize("text, enabled", [
    ("", True),
    ("pushout rise 3e-11\npushout fall 3e-11\npushout peak -1\n", True),
    ("pushout rise 3e-11\npushout fall 3e-11\npushout high 0.67\npushout peak garbled\n", True),
    ("pushout rise - \npushout fall 3e-11\npushout high 0.67\npushout peak -1\n", True),
    ("pushout rise -1\npushout fall -1\npushout high -1\npushout peak -1\n", False),
])
def test_missing_or_garbled_gate_measure_fails(tmp_path, text, enabled):
    (tmp_path / "ngspice.out").write_text(text)
    with pytest.raises(MeasureError):
        pushout.read_gate_measures(tmp_path, None, vdd=0.7, enabled=enabled)


def test_latch_measures_are_read_from_the_log(tmp_path):
    (tmp_path / "ngspice.out").write_text(
        "delay               =  3.056657e-11 targ=  8.152441e-10 trig=  7.846775e-10\n"
        "pushout delay 3.05666E-11\npushout final 0.7\npushout away 0.670538\n")
    values = pushout.read_measures(tmp_path, None, rail=0.7, vdd=0.7, hold=True)
    assert values["delay_ps"] == pytest.approx(30.5666) and values["captured"] and not values["disturbed"]
    (tmp_path / "ngspice.out").write_text("pushout delay 3.05666E-11\npushout final 0.7\n")
    with pytest.raises(MeasureError, match="no away"):
        pushout.read_measures(tmp_path, None, rail=0.7, vdd=0.7, hold=True)


def write_unit(folder, cell, value, delays):
    """A one-cell library with every constraint table at value and the bounding arc at delays, by the writer."""
    header = liberty.read_header(liberty.shipped_seq_library("tt"))
    loads = timing.loads_ff(cell.drive)
    caps = {pin: {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5} for pin in cell.inputs}
    arc = {"slews": list(timing.SLEWS_PS), "loads": list(loads),
           **{name: [[delays.get(name, 10.0)] * 7 for _ in range(7)] for name in liberty.TABLES}}
    clock, comb = (arc, None) if cell.kind == "flip-flop" else (None, arc)
    tables = {table.label(cell): {"timing_type": table.timing_type(cell), "group": table.group,
                                  "pin": table.data(cell), "held": table.entry(cell).held,
                                  "data_slews": list(constraints.SLEWS_PS),
                                  "clock_slews": list(constraints.SLEWS_PS),
                                  "values": [[value + index] * len(constraints.SLEWS_PS)
                                             for _ in constraints.SLEWS_PS]}
              for index, table in enumerate(constraints.tables(cell))}
    text = liberty.library_text(TT, header, [liberty.cell_text(cell, 0.3, caps, loads, clock, tables, comb)],
                                "pytest", cell.name)
    path = folder / f"{cell.name}.lib"
    path.write_text(text)
    return path


def test_written_values_of_a_latch_and_the_gate(tmp_path):
    latch = pushout.written_delays(write_unit(tmp_path, DHL, 10.0, {"cell_rise": 25.2, "cell_fall": 29.1}), DHL)
    assert latch == {"cell_rise": 25.2, "cell_fall": 29.1}
    values = pushout.written_constraints(tmp_path / f"{DHL.name}.lib", DHL)
    assert {table.label(DHL): value for table, value in values.items()} == {
        "D_setup_falling_rise_constraint": 10.0, "D_setup_falling_fall_constraint": 11.0,
        "D_hold_falling_rise_constraint": 12.0, "D_hold_falling_fall_constraint": 13.0}

    # read both pins of the gate and its two GCLK arcs
    gate = write_unit(tmp_path, ICG, 20.0, {"cell_rise": 29.5, "cell_fall": 32.0})
    assert pushout.written_delays(gate, ICG) == {"cell_rise": 29.5, "cell_fall": 32.0}
    values = {table.label(ICG): value for table, value in pushout.written_constraints(gate, ICG).items()}
    assert values["ENA_setup_rising_rise_constraint"] == 20.0 and values["SE_hold_rising_fall_constraint"] == 27.0
    checks = pushout.plan(ICG, TT, gate, tmp_path / "cell.sp")
    assert [(label, bound) for label, _, bound, _, _ in checks][:4] == [
        ("ENA_hold_rising_fall_constraint", pytest.approx((32.45, 35.2))),
        ("ENA_hold_rising_rise_constraint", None),
        ("ENA_setup_rising_fall_constraint", None),
        ("ENA_setup_rising_rise_constraint", pytest.approx((32.45, 35.2)))]


@pytest.mark.parametrize("table, edges", [
    (SE_POSITIVE, (0, 1, "fall", False)),
    (SE_NEGATIVE, (0, 1, "rise", False)),
    (replace(SE_POSITIVE, check="hold"), (1, 0, "rise", True)),
    (replace(SE_NEGATIVE, check="hold"), (1, 0, "fall", True)),
    (constraints.Table("setup", "rise", "D"), (0, 1, "fall", False)),
], ids=["positive_setup", "negative_setup", "positive_hold", "negative_hold", "data_setup"])
def test_scan_enable_edges_follow_the_stored_state(table, edges):
    assert pushout._edges(SDFH, table) == edges
    print(f"{table.label(SDFH)}: {table.data(SDFH)} from {edges[0]} to {edges[1]}, QN {edges[2]}s")


def test_written_values_and_bounds_of_the_scan_flop(tmp_path):
    lib = write_unit(tmp_path, SDFH, 30.0, {"cell_rise": 40.0, "cell_fall": 50.0})
    values = {table.label(SDFH): value for table, value in pushout.written_constraints(lib, SDFH).items()}
    assert values == {table.label(SDFH): 30.0 + index for index, table in enumerate(constraints.tables(SDFH))}

    # bound each check by the delay of the edge that its stored state makes
    checks = {label: (value, bound) for label, value, bound, _, _ in pushout.plan(SDFH, TT, lib, tmp_path / "cell.sp")}
    assert list(checks)[:4] == ["D_SE0_SI0_hold_rising_fall_constraint", "D_SE0_SI0_hold_rising_rise_constraint",
                                "D_SE0_SI0_setup_rising_fall_constraint", "D_SE0_SI0_setup_rising_rise_constraint"]
    assert len(checks) == 24 and list(checks)[-1] == "SE_D1_SI0_setup_rising_rise_constraint"
    assert checks["D_SE0_SI1_setup_rising_rise_constraint"] == (34.0, pytest.approx(55.0))
    assert checks["SE_D0_SI1_setup_rising_rise_constraint"] == (46.0, pytest.approx(55.0))
    assert checks["SE_D1_SI0_setup_rising_rise_constraint"] == (50.0, pytest.approx(44.0))
    assert checks["SE_D1_SI0_hold_rising_rise_constraint"] == (52.0, pytest.approx(55.0))
    assert checks["SI_D0_SE1_setup_rising_fall_constraint"] == (39.0, pytest.approx(44.0))
    assert checks["SI_D1_SE1_setup_rising_fall_constraint"] == (43.0, pytest.approx(44.0))
    print(f"{len(checks)} checks, SE_D1_SI0 setup rise bounded by cell_rise")


def test_latch_or_gate_without_its_arc_fails(tmp_path):
    header = liberty.read_header(liberty.shipped_seq_library("tt"))
    for cell, message in ((DLL, "no combinational arc from D to Q"),
                          (ICG, "no combinational_rise arc from CLK to GCLK")):
        caps = {pin: {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5} for pin in cell.inputs}
        lib = tmp_path / f"{cell.name}.lib"
        lib.write_text(liberty.library_text(TT, header, [liberty.cell_text(cell, 0.3, caps, (1.0,), None)], "pytest"))
        with pytest.raises(pushout.PushoutError, match=message):
            pushout.written_delays(lib, cell)
        with pytest.raises(pushout.PushoutError, match="no constraint table"):
            pushout.written_constraints(lib, cell)


def run_saved(deck, folder):
    """One deck run on its own, its clock, data and output saved for a second reading."""
    text = deck.text.replace("quit 0", "set filetype=binary\nwrite pushout.raw v(clk) v(d) v(out)\nquit 0")
    result, = pool.run([replace(deck, text=text)], 1, folder / "cache", folder / "runs")
    assert not result.error, result.error
    plot, = read_raw(next((folder / "runs").glob("*/pushout.raw")))
    return result, plot


def written_library(cell):
    """The committed library of the cell at the typical corner, which must be there."""
    committed = COMMITTED / TT.name / f"{cell.name}.lib"
    assert committed.is_file(), f"{committed} is not committed"
    return committed


@pytest.mark.parametrize("cell, label", [(DHL, "D_setup_falling_rise_constraint"),
                                         (ICG, "ENA_setup_rising_rise_constraint")])
def test_written_value_of_a_latch_and_the_gate_in_ngspice(tmp_path, cell, label):
    lib = written_library(cell)
    print(f"{label} of {cell.name} from {lib}: the written value and {pushout.SHORT_PS:g} ps short of it")
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    _, value, bound, at_deck, short_deck = {check[0]: check for check in pushout.plan(cell, TT, lib, netlist)}[label]
    at, plot = run_saved(at_deck, tmp_path / "at")
    short, = pool.run([short_deck], 1, tmp_path / "short" / "cache", tmp_path / "short" / "runs")
    problems = pushout.judge(label, value, bound, at, short, cell.kind)
    print(f"written {value:g} ps, bound {bound}: at {at.values}, short {short.values}")
    assert not problems, problems

    # time the same delay on the saved waveform, each edge on a straight line between samples as .measure does
    t, half = plot["time"], TT.vdd / 2
    if cell.kind == "latch":
        start = crossing(t, plot["v(d)"], half, "rise")
        pairs = [(at.values["delay_ps"], start, crossings(t, plot["v(out)"], half, "rise", after=start)[-1])]
    else:
        rise = crossing(t, plot["v(clk)"], half, "rise", occurrence=2)
        fall = crossing(t, plot["v(clk)"], half, "fall", occurrence=2)
        pairs = [(at.values["rise_ps"], rise, crossings(t, plot["v(out)"], half, "rise", after=rise)[-1]),
                 (at.values["fall_ps"], fall, crossings(t, plot["v(out)"], half, "fall", after=rise)[-1])]
    for measured_ps, trigger, target in pairs:
        print(f".measure {measured_ps:.4f} ps, from the waveform {(target - trigger) * 1e12:.4f} ps")
        assert abs((target - trigger) * 1e12 - measured_ps) <= 0.1
