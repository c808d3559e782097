"""Push-out check without the criterion code"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ocf import characterise, constraints, liberty, pool, pushout
from ocf.measure import MeasureError
from ocf.pool import Result
from ocf.specs import read_cells, read_corner_files

ROOT = Path(__file__).resolve().parents[1]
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


def log(clk2q, final, away):
    return (f"clk2q               =  {clk2q} targ=  1e-9 trig= 2e-9\n"
            f"pushout clk2q {clk2q}\npushout final {final}\npushout away {away}\n")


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


@pytest.mark.parametrize("text", ["", "pushout clk2q 5e-11\npushout away -1\n", "pushout final garbled\n"])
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
