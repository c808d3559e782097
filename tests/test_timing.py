"""Clock-to-output measurement tests"""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ocf import characterise, kit, liberty, pool, timing
from ocf.measure import MeasureError, crossing
from ocf.specs import Cell, Corner, read_corner_files

ROOT = Path(__file__).resolve().parents[1]

CORNER = Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
DFFH = Cell("DFFHQNx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1)
DFFL = Cell("DFFLQNx2_ASAP7_75t_R", "flip-flop", "CLK", "fall", "D", "QN", True, 2)
THRESHOLDS = timing.Thresholds(50, 50, 50, 50, 10, 90, 10, 90)
VDD = 0.70
# bounds of the clock-to-output deck against the same deck at a fixed 1 ps step
DELAY_BOUND = 0.002
SLEW_BOUND = 0.005


class FakePlot(dict):
    pass


def synthetic_plot(slew_ps, settle_ps, level_after_one):
    """An ideal rising-edge flop with an inverted output, every time in seconds."""
    times = {k: v * 1e-12 for k, v in timing.clk2q_times(slew_ps, settle_ps).items()}
    tr = slew_ps / 0.8 * 1e-12
    tf = timing.FAST_RAMP_PS * 1e-12
    clock_points = [(0, 0), (times["t1"], 0), (times["t1"] + tf, VDD), (times["t2"], VDD),
                    (times["t2"] + tf, 0), (times["t3"], 0), (times["t3"] + tr, VDD),
                    (times["t4"], VDD), (times["t4"] + tf, 0), (times["t5"], 0),
                    (times["t5"] + tr, VDD), (times["stop"], VDD)]
    fall_start = times["t3"] + tr / 2 + 30e-12
    rise_start = times["t5"] + tr / 2 + 30e-12
    out_points = [(0, VDD), (fall_start, VDD), (fall_start + 50e-12, level_after_one),
                  (rise_start, level_after_one), (rise_start + 50e-12, VDD), (times["stop"], VDD)]
    t = np.linspace(0, times["stop"], 200001)
    plot = FakePlot()
    plot["time"] = t
    plot["v(clk)"] = np.interp(t, *zip(*clock_points))
    plot["v(out)"] = np.interp(t, *zip(*out_points))
    return plot


def measure_synthetic(monkeypatch, level):
    settle = timing.settle_ps(CORNER, 2.88)
    monkeypatch.setattr(timing, "read_raw", lambda path: [synthetic_plot(20, settle, level)])
    return timing.measure_clk2q("unused", None, points=((20, 2.88),), settles=(settle,), vdd=VDD,
                                active_edge="rise", output_inverted=True,
                                thresholds=THRESHOLDS)


def test_ideal_edges_measure_exactly(monkeypatch):
    point = measure_synthetic(monkeypatch, 0.0)["points"][0]
    # output ramps 50 ps rail to rail, 30 ps after the clock's 50% point
    assert point["cell_fall"] == pytest.approx(30 + 25, abs=1e-3)
    assert point["cell_rise"] == pytest.approx(30 + 25, abs=1e-3)
    assert point["fall_transition"] == pytest.approx(40, abs=1e-3)
    assert point["rise_transition"] == pytest.approx(40, abs=1e-3)


def test_settle_limit(monkeypatch):
    measure_synthetic(monkeypatch, 0.0199 * VDD)
    with pytest.raises(MeasureError, match="not settled"):
        measure_synthetic(monkeypatch, 0.0201 * VDD)


def test_run_cut_short_is_an_error(monkeypatch):
    settle = timing.settle_ps(CORNER, 2.88)
    plot = synthetic_plot(20, settle, 0.0)
    keep = plot["time"] < 0.9 * plot["time"][-1]
    for name in list(plot):
        plot[name] = plot[name][keep]
    monkeypatch.setattr(timing, "read_raw", lambda path: [plot])
    with pytest.raises(MeasureError, match="before its stop"):
        timing.measure_clk2q("unused", None, points=((20, 2.88),), settles=(settle,), vdd=VDD,
                             active_edge="rise", output_inverted=True, thresholds=THRESHOLDS)


def test_plot_count_must_match(monkeypatch):
    monkeypatch.setattr(timing, "read_raw", lambda path: [])
    with pytest.raises(MeasureError, match="0 plots for 1 points"):
        timing.measure_clk2q("unused", None, points=((20, 2.88),), settles=(100.0,), vdd=VDD,
                             active_edge="rise", output_inverted=True,
                             thresholds=THRESHOLDS)


@pytest.mark.parametrize("corner", read_corner_files([ROOT / "corners" / "reference.toml",
                                                     ROOT / "corners" / "default.toml"]), ids=lambda c: c.name)
def test_deck_runs_reach_the_measured_stop_at_every_corner(tmp_path, corner):
    netlist = characterise.write_netlist(DFFL, tmp_path / "netlists")
    deck = timing.clk2q_deck(DFFL, corner, netlist, THRESHOLDS, list(timing.SLEWS_PS), timing.loads_ff(2), "all")
    settle, per_farad, ramp, margin = (float(v) for v in re.search(
        r"let stop = 6\*\((\S+) \+ (\S+)\*\$cl\) \+ 3\*(\S+) \+ 2\.5\*\$sl \+ (\S+)", deck.text).groups())
    for slew in timing.SLEWS_PS:
        for load in timing.loads_ff(2):
            # tran reads the stop as $&stop prints it, with six significant digits
            deck_stop = float(f"{6 * (settle + per_farad * load * 1e-15) + 3 * ramp + 2.5 * slew * 1e-12 + margin:.5e}")
            stop = timing.clk2q_times(slew, timing.settle_ps(corner, load))["stop"] * 1e-12
            assert stop <= deck_stop <= stop + 1.5e-12

    cap = timing.pincap_deck(DFFL, corner, netlist, "CLK", "D", 1.44)
    deck_stop = float(re.search(r"^\s*tran \S+ (\S+)", cap.text, re.M).group(1))
    assert deck_stop == pytest.approx(timing.pincap_times(timing.settle_ps(corner))["stop"] * 1e-12, rel=1e-10)


def test_point_at_a_scaled_settle_window_is_measured(tmp_path):
    corner = Corner("ss_0p63v_m40c", "ss", 0.63, -40.0)
    netlist = characterise.write_netlist(DFFH, tmp_path / "netlists")
    deck = timing.clk2q_deck(DFFH, corner, netlist, THRESHOLDS, [160], [0.72], "one")
    result = pool.run([deck], workers=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs")[0]
    assert result.error is None, result.error
    point = result.values["points"][0]
    print(f"DFFHQNx1 at ss_0p63v_m40c: clock-to-output {point['cell_rise']:.1f} ps, "
          f"settled after {point['settle_used_ps']:.0f} of {point['settle_window_ps']:.0f} ps")
    assert 0 < point["settle_used_ps"] < point["settle_window_ps"]


def measure_lines(cell, slew, load):
    settle = timing.settle_ps(CORNER, load)
    times = timing.clk2q_times(slew, settle)
    clock = cell.active_edge
    td3 = f"{times['t3'] * 1e-12:.6g}"
    td5 = f"{times['t5'] * 1e-12:.6g}"
    return "\n".join([
        f"    meas tran dfall trig v(clk) val=0.35 td={td3} {clock}=1 targ v(out) val=0.35 td={td3} fall=1",
        f"    meas tran sfall trig v(out) val=0.63 td={td3} fall=1 targ v(out) val=0.07 td={td3} fall=1",
        f"    meas tran drise trig v(clk) val=0.35 td={td5} {clock}=1 targ v(out) val=0.35 td={td5} rise=1",
        f"    meas tran srise trig v(out) val=0.07 td={td5} rise=1 targ v(out) val=0.63 td={td5} rise=1",
        f"    meas tran ufall when v(out)=0.014 td={td3} fall=last",
        f"    meas tran urise when v(out)=0.686 td={td5} rise=last",
        "    echo MEAS $&dfall $&sfall $&drise $&srise $&ufall $&urise",
    ])


def fixed_step_text(text):
    """The clock-to-output deck at a fixed 1 ps step and ngspice's own tolerances."""
    text, options = re.subn(r"^\.options chgtol=.*$", "", text, flags=re.M)
    text, trans = re.subn(r"^(\s*)tran \S+ (\$&stop) 0 \S+ uic$", r"\1tran 1e-12 \2 0 1e-12 uic", text, flags=re.M)
    assert (options, trans) == (1, 1)
    return text


def run_point(tmp_path, deck, name):
    result = pool.run([deck], workers=1, cache_dir=tmp_path / name / "cache", run_root=tmp_path / name / "runs")[0]
    assert result.error is None, result.error
    return result.values["points"][0]


@pytest.mark.parametrize("cell, slew, load", [(DFFH, 20, 2.88), (DFFL, 80, 11.52)])
def test_table_point_against_ngspice_measure(tmp_path, cell, slew, load):
    # one fixed-step run measured by ocf, the same deck again measured by ngspice
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    deck = timing.clk2q_deck(cell, CORNER, netlist, THRESHOLDS, [slew], [load], "one")
    deck = dataclasses.replace(deck, text=fixed_step_text(deck.text))
    ours = run_point(tmp_path, deck, "first")

    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "model.pm").symlink_to(kit.model_card("tt"))
    (folder / "cell.sp").symlink_to(netlist)
    text = deck.text.replace("    write clk2q.raw v(clk) v(out)", measure_lines(cell, slew, load))
    (folder / "deck.sp").write_text(text)
    out = pool.run_bounded(folder, "deck.sp").stdout
    lines = [line.split()[1:] for line in out.splitlines() if line.startswith("MEAS")]
    assert len(lines) == 1, out[-2000:]
    values = [float(v) * 1e12 for v in lines[0]]
    theirs = dict(zip(("cell_fall", "fall_transition", "cell_rise", "rise_transition"), values))
    for name, value in theirs.items():
        print(f"{cell.name} {name}: ocf {ours[name]:.4f} ps, ngspice .measure {value:.4f} ps")
        assert ours[name] == pytest.approx(value, abs=max(0.1, 1e-3 * abs(value)))

    # settle time: ours is the first sample back inside the band, so at most one step later
    times = timing.clk2q_times(slew, timing.settle_ps(CORNER, load))
    settle = max(values[4] - times["t3"], values[5] - times["t5"])
    print(f"{cell.name} settle: ocf {ours['settle_used_ps']:.3f} ps, ngspice .measure {settle:.3f} ps")
    assert 0 <= ours["settle_used_ps"] - settle <= timing.STEP_PS * 1.01


@pytest.mark.parametrize("cell, slew, load", [(DFFH, 5, 0.72), (DFFL, 320, 1.44), (DFFH, 20, 46.08)])
def test_deck_against_a_fixed_1ps_step(tmp_path, cell, slew, load):
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    deck = timing.clk2q_deck(cell, CORNER, netlist, THRESHOLDS, [slew], [load], "one")
    ours = run_point(tmp_path, deck, "deck")
    fixed = run_point(tmp_path, dataclasses.replace(deck, text=fixed_step_text(deck.text)), "fixed")
    for name in liberty.TABLES:
        bound = DELAY_BOUND if name.startswith("cell") else SLEW_BOUND
        print(f"{cell.name} slew {slew} ps, load {load} fF, {name}: {ours[name]:.4f} ps, "
              f"at 1 ps {fixed[name]:.4f} ps, {100 * (ours[name] / fixed[name] - 1):+.3f}%")
        assert ours[name] == pytest.approx(fixed[name], rel=bound)


def capacitor_plot(settle_ps, capacitance, keep=1.0):
    """Pin voltage and source current of an ideal capacitor on the capacitance deck's pulses."""
    times = timing.pincap_times(settle_ps)
    tr = timing.CAP_SLEW_PS / 0.8
    t1 = settle_ps
    t2 = t1 + tr + settle_ps
    edges = [(t1, VDD), (t2, 0.0), (times["t3"], VDD), (times["t4"], 0.0)]
    points = [(0.0, 0.0)]
    for start, level in edges:
        points += [(start, points[-1][1]), (start + tr, level)]
    points.append((times["stop"], 0.0))
    t = np.linspace(0, times["stop"], 400001) * 1e-12
    v = np.interp(t, [p[0] * 1e-12 for p in points], [p[1] for p in points])
    plot = FakePlot()
    plot["time"] = t[: int(len(t) * keep)]
    plot["v(pin)"] = v[: len(plot["time"])]
    # the source's current flows into its positive node, so it is -C dv/dt
    plot["i(vpin)"] = -capacitance * np.gradient(v, t)[: len(plot["time"])]
    return plot


def test_capacitance_of_an_ideal_capacitor(monkeypatch):
    monkeypatch.setattr(timing, "read_raw", lambda path: [capacitor_plot(200, 0.5e-15)] * 2)
    values = timing.measure_pincap("unused", None, vdd=VDD, settle=200, sides=(0.0, VDD))
    for point in values["points"]:
        assert point["rise_ff"] == pytest.approx(0.5, rel=1e-3)
        assert point["fall_ff"] == pytest.approx(0.5, rel=1e-3)


def test_capacitance_run_cut_short_is_an_error(monkeypatch):
    monkeypatch.setattr(timing, "read_raw", lambda path: [capacitor_plot(200, 0.5e-15, keep=0.95)] * 2)
    with pytest.raises(MeasureError, match="before its stop"):
        timing.measure_pincap("unused", None, vdd=VDD, settle=200, sides=(0.0, VDD))


def test_clock_ramp_is_read_linearly():
    # ngspice places time points on the ramp's corners; with a far sample before the ramp and a close one
    # after it, a cubic would put the clock's 50% crossing 1.15 ps early, the straight line puts it exactly
    output = np.arange(110, 400, 1.0)
    t = np.concatenate(([0, 60, 100, 106.25, 106.5], output)) * 1e-12
    clock = np.interp(t, [0, 100e-12, 106.25e-12, 1], [0, 0, VDD, VDD])
    tau = 20e-12 / (2 * np.log(9))
    out = VDD / (1 + np.exp(-(t - 160e-12) / tau))
    cubic = crossing(t, clock, VDD / 2, "rise", interpolation="cubic")
    delay, transition = timing._edge(t, clock, out, 0, 400e-12, "rise", "rise", VDD, THRESHOLDS)
    print(f"delay {delay:.4f} ps, 10-90% {transition:.4f} ps; a cubic would read the clock at {cubic * 1e12:.3f} ps")
    assert cubic < 102.5e-12
    assert delay == pytest.approx(160 - 103.125, abs=0.01)
    assert transition == pytest.approx(20, rel=1e-4)


# combinational arcs of the latches and the clock gate

CELLS = {c.name: c for c in __import__("ocf.specs", fromlist=["read_cells"]).read_cells(ROOT / "cells.toml")}


def comb_plot(slew_ps, settle_ps, rise_ps, fall_ps, low=0.0):
    """A positive-unate arc: the output ramps 40 ps rail to rail, its 50% point rise_ps or fall_ps after the input's."""
    times = {k: v * 1e-12 for k, v in timing.comb_times(slew_ps, settle_ps).items()}
    tr = slew_ps / 0.8 * 1e-12
    in_points = [(0, 0), (times["t1"], 0), (times["t1"] + tr, VDD), (times["t2"], VDD),
                 (times["t2"] + tr, 0), (times["stop"], 0)]
    up = times["t1"] + tr / 2 + rise_ps * 1e-12 - 20e-12
    down = times["t2"] + tr / 2 + fall_ps * 1e-12 - 20e-12
    out_points = [(0, low), (up, low), (up + 40e-12, VDD), (down, VDD), (down + 40e-12, 0), (times["stop"], 0)]
    t = np.linspace(0, times["stop"], 100001)
    plot = FakePlot()
    plot["time"] = t
    plot["v(in)"] = np.interp(t, *zip(*in_points))
    plot["v(out)"] = np.interp(t, *zip(*out_points))
    return plot


def measure_comb(monkeypatch, plot, settle):
    monkeypatch.setattr(timing, "read_raw", lambda path: [plot])
    return timing.measure_comb("unused", None, points=((20, 2.88),), settles=(settle,), vdd=VDD,
                               thresholds=THRESHOLDS)["points"][0]


def test_comb_edges_measure_exactly_with_rise_and_fall_apart(monkeypatch):
    settle = timing.settle_ps(CORNER, 2.88)
    point = measure_comb(monkeypatch, comb_plot(20, settle, 31.0, 47.0), settle)
    print(point)
    assert point["cell_rise"] == pytest.approx(31.0, abs=1e-3)
    assert point["cell_fall"] == pytest.approx(47.0, abs=1e-3)
    assert point["rise_transition"] == pytest.approx(32.0, abs=1e-3)
    assert point["fall_transition"] == pytest.approx(32.0, abs=1e-3)


def test_comb_output_must_start_settled(monkeypatch):
    settle = timing.settle_ps(CORNER, 2.88)
    measure_comb(monkeypatch, comb_plot(20, settle, 31.0, 47.0, low=0.0199 * VDD), settle)
    with pytest.raises(MeasureError, match="before the input rises"):
        measure_comb(monkeypatch, comb_plot(20, settle, 31.0, 47.0, low=0.0201 * VDD), settle)


def test_comb_plot_count_must_match(monkeypatch):
    monkeypatch.setattr(timing, "read_raw", lambda path: [])
    with pytest.raises(MeasureError, match="0 plots for 1 points"):
        timing.measure_comb("unused", None, points=((20, 2.88),), settles=(100.0,), vdd=VDD, thresholds=THRESHOLDS)


@pytest.mark.parametrize("name, ports", [
    ("DHLx1_ASAP7_75t_R", "x1 vss vdd vdd in out"),
    ("DLLx2_ASAP7_75t_R", "x1 vss vdd vss in out"),
    ("ICGx2_ASAP7_75t_R", "x1 vss vdd vdd vss in out"),
])
def test_comb_deck_holds_the_other_inputs_where_the_arc_conducts(tmp_path, name, ports):
    cell = CELLS[name]
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    deck = timing.comb_deck(cell, CORNER, netlist, THRESHOLDS, [20], [2.88], "t")
    line, = [l for l in deck.text.splitlines() if l.startswith("x1 ")]
    print(name, kit.cell_ports(name), line)
    assert line == f"{ports} {name}"


def test_pincap_decks_hold_the_other_inputs_of_the_clock_gate(tmp_path):
    cell = CELLS["ICGx2_ASAP7_75t_R"]
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    lines = {}
    for deck in characterise.pincap_decks(cell, CORNER, netlist, ):
        lines[deck.name.split("/")[-1]] = [l for l in deck.text.splitlines() if l.startswith("x1 ")][0]
    print(lines)
    # the kit's port order is VSS VDD ENA SE CLK GCLK
    assert lines == {"CLK": "x1 vss vdd side vss pin out ICGx2_ASAP7_75t_R",
                     "ENA": "x1 vss vdd pin vss side out ICGx2_ASAP7_75t_R",
                     "SE": "x1 vss vdd vss pin side out ICGx2_ASAP7_75t_R"}


@pytest.mark.parametrize("name", ["DLLx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"])
def test_comb_point_against_ngspice_measure(tmp_path, name):
    print(f"{name}: one combinational point at slew 40 ps, third load, against ngspice .measure on the same run")
    cell = CELLS[name]
    load = timing.loads_ff(cell.drive)[2]
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    deck = timing.comb_deck(cell, CORNER, netlist, THRESHOLDS, [40], [load], "measure")
    times = timing.comb_times(40, timing.settle_ps(CORNER, load))
    half = VDD / 2
    measures = (f"meas tran rise trig v(in) val={half} rise=1 targ v(out) val={half} rise=1\n"
                f"meas tran fall trig v(in) val={half} fall=1 targ v(out) val={half} fall=1\n"
                "echo \"comb rise $&rise fall $&fall\"\n    write comb.raw")
    text = deck.text.replace("    write comb.raw", measures, 1)
    run = tmp_path / "run"
    pool._stage(run, dataclasses.replace(deck, text=text), kit.osdi_path())
    pool._simulate(run)
    log = (run / "ngspice.out").read_text()
    found = re.search(r"comb rise ([-+0-9.eE]+) fall ([-+0-9.eE]+)", log)
    assert found, log[-2000:]
    point = timing.measure_comb(run, deck, points=((40, load),), settles=(timing.settle_ps(CORNER, load),), vdd=VDD,
                                thresholds=THRESHOLDS)["points"][0]
    print(point, found.groups(), times)
    assert point["cell_rise"] == pytest.approx(float(found.group(1)) * 1e12, abs=0.1)
    assert point["cell_fall"] == pytest.approx(float(found.group(2)) * 1e12, abs=0.1)


def test_a_port_that_is_neither_driven_nor_held_fails(tmp_path):
    cell = dataclasses.replace(CELLS["ICGx2_ASAP7_75t_R"], constrained=())
    netlist = characterise.write_netlist(cell, tmp_path / "netlists")
    with pytest.raises(kit.KitError, match="port SE would float"):
        timing.pincap_deck(cell, CORNER, netlist, "ENA", "CLK", 1.44)
