"""Own check for DFFLQNx2 at ss_0p63v_m40c"""

# signoff's benches start from an operating point, which does not converge for
# DFFLQNx2 at ss_0p63v_m40c even with a power-up state, so this check stands in
# for its logic and arcs items there: a uic run measured by ngspice .measure

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ocf import characterise, kit, liberty, pool, timing
from ocf.specs import read_cells, read_corner_files

ROOT = Path(__file__).resolve().parents[1]
CELL = {c.name: c for c in read_cells(ROOT / "cells.toml")}["DFFLQNx2_ASAP7_75t_R"]
CORNER = {c.name: c for c in read_corner_files([ROOT / "corners" / "default.toml"])}["ss_0p63v_m40c"]
LIB = ROOT / "lib" / CORNER.name / f"{CELL.name}.lib"
ARC_BOUND_PCT = 5.0
ARC_BOUND_PS = 2.0
LEVEL_FRACTION = 0.10


def committed_tables():
    library = parse_liberty(LIB.read_text())
    cell = library.get_group("cell", CELL.name)
    pin = next(p for p in cell.get_groups("pin") if p.args[0].strip('"') == CELL.output)
    group = pin.get_groups("timing")[0]
    tables = {}
    for name in liberty.TABLES:
        table = group.get_group(name)
        tables[name] = ([float(v) for v in table.get_array("index_1")[0]],
                        [float(v) for v in table.get_array("index_2")[0]],
                        [[float(v) for v in row] for row in table.get_array("values")])
    return tables


def measure_lines(slew, load):
    vdd = CORNER.vdd
    times = {k: v * 1e-12 for k, v in timing.clk2q_times(slew, timing.settle_ps(CORNER, load)).items()}
    t3, t4, t5, stop = (f"{times[k]:.12g}" for k in ("t3", "t4", "t5", "stop"))
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    return "\n".join([
        f"    meas tran dfall trig v(clk) val={mid} td={t3} fall=1 targ v(out) val={mid} td={t3} fall=1",
        f"    meas tran sfall trig v(out) val={high} td={t3} fall=1 targ v(out) val={low} td={t3} fall=1",
        f"    meas tran drise trig v(clk) val={mid} td={t5} fall=1 targ v(out) val={mid} td={t5} rise=1",
        f"    meas tran srise trig v(out) val={low} td={t5} rise=1 targ v(out) val={high} td={t5} rise=1",
        f"    meas tran after1 find v(out) at={t4}",
        f"    meas tran held1 find v(out) at={t5}",
        f"    meas tran after0 find v(out) at={stop}",
        "    echo MEAS $&dfall $&sfall $&drise $&srise $&after1 $&held1 $&after0",
    ])


def run_point(tmp_path, slew, load):
    netlist = characterise.write_netlist(CELL, tmp_path / "netlists")
    deck = timing.clk2q_deck(CELL, CORNER, netlist, None, [slew], [load], "standin")
    folder = tmp_path / f"slew{slew}_load{load}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "model.pm").symlink_to(kit.model_card(CORNER.process))
    (folder / "cell.sp").symlink_to(netlist)
    (folder / "deck.sp").write_text(deck.text.replace("    write clk2q.raw v(clk) v(out)", measure_lines(slew, load)))
    out = pool.run_bounded(folder, "deck.sp").stdout
    lines = [line.split()[1:] for line in out.splitlines() if line.startswith("MEAS")]
    assert len(lines) == 1, out[-2000:]
    values = [float(v) for v in lines[0]]
    names = ("cell_fall", "fall_transition", "cell_rise", "rise_transition")
    return {name: v * 1e12 for name, v in zip(names, values)}, dict(zip(("after1", "held1", "after0"), values[4:]))


@pytest.mark.parametrize("slew, load", [(40, 5.76), (60, 8.0)], ids=["grid", "between"])
def test_dfflqnx2_at_ss_cold_against_ngspice(tmp_path, slew, load):
    print(f"{CELL.name} at {CORNER.name}: clock slew {slew} ps, load {load} fF, measured by ngspice .measure")
    measured, levels = run_point(tmp_path, slew, load)

    # logic: QN falls on the falling clock edge that writes 1, holds over the rising edge, rises on the write of 0
    vdd = CORNER.vdd
    assert levels["after1"] <= LEVEL_FRACTION * vdd
    assert levels["held1"] <= LEVEL_FRACTION * vdd
    assert levels["after0"] >= (1 - LEVEL_FRACTION) * vdd

    # arcs: the committed tables against the same run, 5% or 2 ps
    for name, (slews, loads, values) in committed_tables().items():
        table = liberty.interpolate(slews, loads, values, slew, load)
        error = table - measured[name]
        print(f"  {name}: table {table:.2f} ps, ngspice {measured[name]:.2f} ps ({100 * error / measured[name]:+.2f}%)")
        assert abs(error) <= max(ARC_BOUND_PS, ARC_BOUND_PCT / 100 * measured[name])
