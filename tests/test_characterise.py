"""Table and capacitance assembly tests"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from ocf import characterise, constraints, kit, qcrit, specs, strike, timing, window
from ocf.pool import Deck, Result
from ocf.specs import Cell, Constrained, Corner

ROOT = Path(__file__).resolve().parents[1]

CORNER = Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)

DFFH = Cell("DFFHQNx1_ASAP7_75t_R", "flip-flop", "CLK", "rise", "D", "QN", True, 1)


def cap_result(name, sides):
    points = [{"side": side, "rise_ff": rise, "fall_ff": fall} for side, rise, fall in sides]
    return Result(name, "k", {"points": points}, None, False, 1.0)


def test_capacitance_takes_the_larger_side_state_in_both_orders():
    first = cap_result("clk", [(0.0, 0.40, 0.45), (0.7, 0.50, 0.42)])
    second = cap_result("d", [(0.0, 0.50, 0.42), (0.7, 0.40, 0.45)])
    caps, errors = characterise.assemble_capacitance(DFFH, [first, second])
    assert errors == []
    for pin in ("CLK", "D"):
        assert caps[pin]["rise_capacitance"] == 0.50
        assert caps[pin]["fall_capacitance"] == 0.45
        assert caps[pin]["capacitance"] == 0.50


def test_failed_or_negative_capacitance_is_a_miss():
    failed = Result("clk", "k", None, "ngspice exited 1", False, 1.0)
    negative = cap_result("d", [(0.0, -0.1, 0.4), (0.7, -0.2, 0.4)])
    caps, errors = characterise.assemble_capacitance(DFFH, [failed, negative])
    assert caps == {}
    assert len(errors) == 2


def arc_results(change=None):
    results = []
    for i, slew in enumerate(timing.SLEWS_PS):
        points = []
        for j, load in enumerate(timing.loads_ff(1)):
            value = 10.0 + i + j
            point = {"slew_ps": slew, "load_ff": load, "cell_rise": value, "rise_transition": value,
                     "cell_fall": value, "fall_transition": value}
            if change and (i, j) == change[0]:
                point[change[1]] = change[2]
            points.append(point)
        results.append(Result(f"row{i}", "k", {"points": points}, None, False, 1.0))
    return results


def test_arc_tables_are_indexed_by_slew_then_load():
    arc, misses = characterise.assemble_arc(DFFH, arc_results())
    assert misses == []
    assert arc["cell_rise"][2][5] == 17.0
    assert arc["loads"][-1] == 46.08


def test_failed_row_removes_the_arc_with_a_one_line_reason():
    results = arc_results()
    error = "ngspice reported 'doAnalyses: TRAN: Timestep too small'\n  | tail line"
    results[3] = Result("row3", "k", None, error, False, 1.0)
    arc, misses = characterise.assemble_arc(DFFH, results)
    assert arc is None and "row3" in misses[0] and "\n" not in misses[0]


def test_delay_falling_with_load_removes_the_arc():
    arc, misses = characterise.assemble_arc(DFFH, arc_results(((4, 3), "cell_fall", 12.9)))
    assert arc is None and "cell_fall[4]" in misses[0]


def test_cell_missing_from_the_kit_is_a_miss_and_others_go_on(tmp_path, monkeypatch):
    absent = Cell("nokit_DFF", "flip-flop", "CLK", "rise", "D", "QN", True, 1)
    monkeypatch.setattr(characterise.pool, "run", lambda decks, **kw: [])
    summaries = characterise.characterise([(absent, CORNER)], tmp_path, 1)
    assert summaries[0]["misses"] == {"cell:nokit_DFF": summaries[0]["misses"]["cell:nokit_DFF"]}
    assert "nokit_DFF" in summaries[0]["misses"]["cell:nokit_DFF"]
    assert (tmp_path / "units" / "tt_0p70v_25c" / "nokit_DFF.json").is_file()


def test_longest_first_returns_results_in_deck_order_with_progress(monkeypatch):
    decks = [Deck(f"d{i}", "", (), None, points=i + 1) for i in range(4)]
    seen = []

    def fake_run(ordered, workers, cache_dir, run_root, progress):
        assert [d.name for d in ordered] == ["d3", "d2", "d1", "d0"]
        results = [Result(d.name, "k", {"points": []}, None, False, 1.0) for d in ordered]
        for index in (2, 0, 3, 1):
            progress(index, results[index])
        return results

    monkeypatch.setattr(characterise.pool, "run", fake_run)
    progress = characterise.Progress(decks, [("A", 0, 2), ("B", 2, 2)])
    results = characterise.run_longest_first(decks, 1, Path("unused"), lambda i, r: (seen.append(i), progress(i, r)))
    assert [r.name for r in results] == ["d0", "d1", "d2", "d3"]
    assert sorted(seen) == [0, 1, 2, 3]
    assert progress.done == {"A": 3, "B": 7} and progress.planned == {"A": 3, "B": 7}


def point(slew, load, delay, used, window):
    return {"slew_ps": slew, "load_ff": load, "cell_rise": delay, "cell_fall": delay - 1,
            "settle_used_ps": used, "settle_window_ps": window}


def test_slowest_points_pick_the_greatest_in_both_orders():
    first = point(5, 0.72, 80.0, 100.0, 500.0)
    second = point(320, 46.08, 300.0, 90.0, 900.0)
    for points in ([first, second], [second, first]):
        slowest = characterise.slowest_points([Result("r", "k", {"points": points}, None, False, 1.0)])
        assert slowest["delay"] == {"slew_ps": 320, "load_ff": 46.08, "delay_ps": 300.0}
        assert slowest["settle"] == {"slew_ps": 5, "load_ff": 0.72, "used_ps": 100.0, "window_ps": 500.0}


def test_slowest_points_of_a_missed_arc_are_none():
    assert characterise.slowest_points([Result("r", "k", None, "ngspice exited 1", False, 1.0)]) is None


def constraint_results(value, change=None):
    """Row results of the four tables, value(table, data slew, clock slew) at each point."""
    results = []
    for table in constraints.TABLES:
        for clock_slew in constraints.SLEWS_PS:
            points = []
            for data_slew in constraints.SLEWS_PS:
                point = {"data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "status": "found",
                         "value_ps": value(table, data_slew, clock_slew), "low_ps": None, "high_ps": None,
                         "reason": "", "reference_ps": 50.0, "runs": 8}
                if change and change[0] == (table, data_slew, clock_slew):
                    point.update(change[1])
                points.append(point)
            name = f"DFFX/tt/constraint/{table.check}_{table.edge}_clock{clock_slew}"
            results.append(Result(name, "k", {"points": points, "cpu_s": 1.0, "runs": 32}, None, False, 1.0))
    return results


def distinct(table, data_slew, clock_slew):
    return (10.0 if table.check == "setup" else -2.0) + data_slew / 10 - clock_slew / 100


def test_constraint_tables_are_indexed_by_data_then_clock_slew():
    tables, misses = characterise.assemble_constraints(DFFH, constraint_results(distinct))
    assert misses == {}
    setup = tables["D_setup_rising_rise_constraint"]
    assert setup["timing_type"] == "setup_rising" and setup["group"] == "rise_constraint"
    data, clock = constraints.SLEWS_PS.index(20), constraints.SLEWS_PS.index(80)
    assert setup["values"][data][clock] == distinct(constraints.Table("setup", "rise"), 20, 80)
    assert setup["values"][clock][data] == distinct(constraints.Table("setup", "rise"), 80, 20)


def test_open_bracket_leaves_only_its_table_out():
    table = constraints.Table("hold", "fall")
    results = constraint_results(distinct, ((table, 80, 5), {"status": "open", "value_ps": None,
                                                             "reason": "all 13 trials low from 0 to 120"}))
    tables, misses = characterise.assemble_constraints(DFFH, results)
    assert list(misses) == ["D_hold_rising_fall_constraint"]
    assert "data slew 80 ps, clock slew 5 ps: open, all 13 trials low" in misses["D_hold_rising_fall_constraint"]
    assert len(tables) == 3


def test_failed_row_job_is_a_miss_of_its_table():
    results = constraint_results(distinct)
    results[0] = Result(results[0].name, "k", None, "measure failed: reference trial fails", False, 1.0)
    tables, misses = characterise.assemble_constraints(DFFH, results)
    assert list(misses) == ["D_setup_rising_rise_constraint"] and "reference trial fails" in misses[
        "D_setup_rising_rise_constraint"]


def test_negative_setup_plus_hold_leaves_both_tables_of_its_edge_out():
    def overlapping(table, data_slew, clock_slew):
        if (table.check, table.edge, data_slew, clock_slew) == ("hold", "rise", 320, 320):
            return -40.0
        return distinct(table, data_slew, clock_slew)

    tables, misses = characterise.assemble_constraints(DFFH, constraint_results(overlapping))
    assert sorted(misses) == ["D_hold_rising_rise_constraint", "D_setup_rising_rise_constraint"]
    assert "setup plus hold is negative at data slew 320 ps, clock slew 320 ps" in misses[
        "D_hold_rising_rise_constraint"]
    assert sorted(tables) == ["D_hold_rising_fall_constraint", "D_setup_rising_fall_constraint"]


# latches and the clock gate

ICG = Cell("ICGx2_ASAP7_75t_R", "clock-gate", "CLK", "rise", "ENA", "GCLK", False, 2,
           (Constrained("ENA", (("SE", 0),)), Constrained("SE", (("ENA", 0),))))
DHL = Cell("DHLx1_ASAP7_75t_R", "latch", "CLK", "rise", "D", "Q", False, 1)


def gate_results(value):
    """Row results of the eight clock-gate tables, in the order of constraints.tables."""
    results = []
    for table in constraints.tables(ICG):
        for clock_slew in constraints.SLEWS_PS:
            points = [{"data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "status": "found",
                       "value_ps": value(table, data_slew, clock_slew), "low_ps": None, "high_ps": None,
                       "reason": "", "reference_ps": None, "runs": 8} for data_slew in constraints.SLEWS_PS]
            results.append(Result(f"ICG/tt/constraint/{table.deck_label(ICG)}_clock{clock_slew}", "k",
                                  {"points": points, "cpu_s": 1.0, "runs": 32}, None, False, 1.0))
    return results


def test_arc_keys_by_cell_kind():
    assert characterise.arc_keys(DFFH) == {"clk2q": "CLK_to_QN"}
    assert characterise.arc_keys(DHL) == {"clk2q": "CLK_to_Q", "comb": "D_to_Q"}
    assert characterise.arc_keys(ICG) == {"comb": "CLK_to_GCLK"}


def test_capacitance_of_every_input_in_order():
    results = [cap_result(pin, [(0.0, 0.1 * k, 0.1 * k + 0.01)]) for k, pin in enumerate(ICG.inputs, 1)]
    caps, errors = characterise.assemble_capacitance(ICG, results)
    print(caps)
    assert errors == [] and list(caps) == ["CLK", "ENA", "SE"]
    assert caps["SE"]["rise_capacitance"] == pytest.approx(0.30) and caps["ENA"]["fall_capacitance"] == pytest.approx(0.21)


def test_clock_gate_tables_of_both_pins_are_kept_apart():
    def by_pin(table, data_slew, clock_slew):
        return distinct(table, data_slew, clock_slew) + (100.0 if table.pin == "SE" else 0.0)

    tables, misses = characterise.assemble_constraints(ICG, gate_results(by_pin))
    print(sorted(tables))
    assert misses == {} and len(tables) == 8
    assert tables["SE_setup_rising_rise_constraint"]["pin"] == "SE"
    data, clock = constraints.SLEWS_PS.index(20), constraints.SLEWS_PS.index(80)
    assert tables["SE_setup_rising_rise_constraint"]["values"][data][clock] == 100.0 + distinct(
        constraints.Table("setup", "rise"), 20, 80)
    assert tables["ENA_hold_rising_fall_constraint"]["values"][data][clock] == distinct(
        constraints.Table("hold", "fall"), 20, 80)


def test_overlap_of_one_pin_leaves_out_only_that_pin_and_edge():
    def overlapping(table, data_slew, clock_slew):
        if (table.pin, table.check, table.edge, data_slew, clock_slew) == ("SE", "hold", "fall", 5, 5):
            return -40.0
        return distinct(table, data_slew, clock_slew)

    tables, misses = characterise.assemble_constraints(ICG, gate_results(overlapping))
    assert sorted(misses) == ["SE_hold_rising_fall_constraint", "SE_setup_rising_fall_constraint"]
    assert len(tables) == 6


def test_clock_gate_decks_have_no_clock_to_output_and_one_capacitance_deck_per_input(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "write_netlist", lambda cell, folder: Path("/nokit/cell.sp"))
    monkeypatch.setattr(characterise.timing, "instance_ports", lambda name, renamed: " ".join(renamed.values()))
    _, _, decks = characterise.unit_decks(ICG, CORNER, tmp_path)
    kinds = [characterise.deck_kind(deck.name) for deck in decks]
    print(sorted(set(kinds)), len(decks))
    assert kinds.count("clk2q") == 0 and kinds.count("comb") == 7 and kinds.count("pincap") == 3
    # eight tables, a row per clock slew of the index, and two rows of check points each between grid points
    assert kinds.count("constraint") == 8 * len(constraints.SLEWS_PS) and kinds.count("between") == 16
    assert len({deck.name for deck in decks}) == len(decks)


# critical charge on the snapshots of the held states

CELLS = specs.read_cells(ROOT / "cells.toml")
STRIKES = specs.read_strikes(ROOT / "strikes" / "default.toml", CELLS)
FLOP = next(cell for cell in CELLS if cell.name == DFFH.name)


def snapshot_record(state):
    """A snapshot written by hand: MH and SH at the stored value, MS and SS opposite, QN inverted."""
    vdd = state.corner.vdd
    sites = kit.storage_map(FLOP.name, FLOP.storage_nodes, latches=dict(FLOP.storage))
    values = {f"x1.{site.terminal.lower()}": vdd * (state.stored if site.node in ("MH", "SH") else 1 - state.stored)
              for site in sites.values()}
    values["out"] = vdd * (1 - state.stored)
    return {"values": values, "moves": {name: 0.0 for name in values}, "time_points": 900, "stop_ps": 1000.0}


def test_qcrit_decks_start_from_the_snapshots_of_the_unit(tmp_path):
    states = qcrit.unit_states(FLOP, CORNER, STRIKES) + window.window_states(FLOP, CORNER, STRIKES.of(FLOP.name))
    snapshots = {state.name: snapshot_record(state) for state in states}
    decks = characterise.qcrit_decks(FLOP, CORNER, tmp_path, STRIKES, snapshots)
    kinds = [characterise.deck_kind(deck.name) for deck in decks]
    print(len(states), "snapshots,", kinds.count("qcrit"), "grid decks,", kinds.count("window"), "profiles")
    # a profile around the active edge for each strike, and one around the inactive edge for each slave strike
    assert kinds == ["qcrit"] * 8 + ["timestep"] + ["window"] * 12

    # each grid deck is struck from the snapshot where its node holds the polarity's level
    for deck in decks[:8]:
        bench = deck.measure.keywords["bench"]
        assert bench.stored == (bench.held_level if bench.node in ("MH", "SH") else 1 - bench.held_level)
        name = strike.HeldState(FLOP, CORNER, 46.08, bench.stored, bench.clock).name
        assert bench.snapshot == tuple(sorted(snapshots[name]["values"].items()))
        assert deck.text.count("\n.ic ") >= 1
    assert characterise.qcrit_decks(FLOP, CORNER, tmp_path, None, {}) == []


def test_snapshots_skip_a_cell_the_kit_lacks(tmp_path, monkeypatch):
    absent = Cell("nokit_DFF", "flip-flop", "CLK", "rise", "D", "QN", True, 1,
                  storage=(("MH", "master"), ("MS", "master")))
    entry = specs.Strike("", "MH", "101", 2.0, (10.0, 20.0), 40.0)
    strikes = SimpleNamespace(of=lambda name: [entry], unseen_tau_fall_ps=(15.0,))
    asked = []

    def take(states, build, workers):
        asked.extend(states)
        return {}

    monkeypatch.setattr(qcrit, "take_snapshots", take)
    characterise.snapshots_of([(absent, CORNER), (FLOP, CORNER)], tmp_path, 1, strikes)
    print(sorted({state.cell.name for state in asked}))
    # the grid's two stored values at the master's clock and the halved check's two, and the window's two
    assert {state.cell.name for state in asked} == {FLOP.name} and len(asked) == 6


@pytest.mark.parametrize("command", ["characterise", "charge_units"])
def test_snapshot_fault_stops_before_any_strike(tmp_path, monkeypatch, command):
    def run(*args, **keywords):
        raise AssertionError("a deck ran after a snapshot fault")

    monkeypatch.setattr(characterise.pool, "run", run)
    monkeypatch.setattr(qcrit, "take_snapshots",
                        lambda states, build, workers: {state.name: "ngspice exited 1" for state in states})
    units = [(FLOP, CORNER)]
    with pytest.raises(characterise.IntegrityStop, match="did not run") as err:
        if command == "characterise":
            characterise.characterise(units, tmp_path, 1, STRIKES)
        else:
            characterise.charge_units(units, tmp_path, 1, STRIKES)
    print(err.value)
    assert f"{FLOP.name} at {CORNER.name}, node MH, polarity 101" in str(err.value)
    assert not (tmp_path / "lib").exists()
