"""Strike-window profile tests"""

import math

import pytest

from ocf import window
from ocf.window import WindowError

SWEEP = list(window.SWEEP_PS)
CELL = "DFFHQNx1_ASAP7_75t_R"


def width_of(charges, reference_fc=1.0, times=None):
    return window.window_width(times or SWEEP[:len(charges)], charges, reference_fc)


def profile(node, charges, upsets, reference_fc=1.0, when="", edge="active", statuses=None):
    statuses = statuses or ["found"] * len(charges)
    points = [{"time_ps": t, "qcrit_fc": q if s == "found" else None,
               "low_fc": None if q is None else round(0.99 * q, 4),
               "high_fc": None if q is None else round(1.01 * q, 4),
               "status": s, "peak_upsets": u} for t, q, u, s in zip(SWEEP, charges, upsets, statuses)]
    return {"cell": CELL, "node": node, "polarity": "101", "when": when, "edge": edge, "clock_edge": "rise",
            "stored_state": 1, "output_load_ff": 46.08, "peak_fc": 0.32, "tau_fall_ps": 40.0, "reference_fc": reference_fc, "reference_time_ps": -200.0, "run": "run-bf",
            "points": points}


def test_dip_crossing_between_points_by_hand():
    # -10 ps to 0 ps crosses 0.95 at -10 + 10 * (0.95 - 0.99) / (0.91 - 0.99) = -5 ps
    # 10 ps to 20 ps crosses it at 10 + 10 * (0.95 - 0.93) / (0.97 - 0.93) = 15 ps
    times = [-20.0, -10.0, 0.0, 10.0, 20.0]
    found = width_of([1.0, 0.99, 0.91, 0.93, 0.97], times=times)
    print(f"dip from {found['start_ps']:.4f} to {found['end_ps']:.4f} ps, width {found['width_ps']:.4f} ps")
    assert found["start_ps"] == pytest.approx(-5.0) and found["end_ps"] == pytest.approx(15.0)
    assert found["width_ps"] == pytest.approx(20.0) and found["clipped"] is False


def test_just_above_and_just_below_the_margin_after_the_edge():
    shallow = [2.0 if t <= 0 else 2.0 * (1 - 0.049) for t in SWEEP]
    deep = [2.0 if t <= 0 else 2.0 * (1 - 0.051) for t in SWEEP]
    above, below = width_of(shallow, 2.0), width_of(deep, 2.0)
    # 0 ps to 10 ps crosses 1.9 fC at 10 * 0.1 / 0.102 ps
    crossing = 10 * 0.1 / 0.102
    print(f"4.9% below: width {above['width_ps']:g} ps; 5.1% below: {below['width_ps']:.4f} ps from "
          f"{below['start_ps']:.4f} ps, clipped {below['clipped']}")
    assert above == {"width_ps": 0.0, "start_ps": None, "end_ps": None, "clipped": False}
    assert below["start_ps"] == pytest.approx(crossing) and below["end_ps"] == 60.0
    assert below["width_ps"] == pytest.approx(60.0 - crossing) and below["clipped"] is True


def test_dips_at_either_end_are_clipped():
    first = width_of([0.8, 0.9, 1.0, 1.0, 1.0])
    # -50 ps to -40 ps crosses at -50 + 10 * 0.05 / 0.1
    assert first["start_ps"] == -60.0 and first["end_ps"] == pytest.approx(-45.0)
    assert first["width_ps"] == pytest.approx(15.0) and first["clipped"] is True
    last = width_of([1.0] * 12 + [0.85])
    # 50 ps to 60 ps crosses at 50 + 10 * 0.05 / 0.15
    assert last["start_ps"] == pytest.approx(50.0 + 10 / 3) and last["end_ps"] == 60.0
    assert last["width_ps"] == pytest.approx(10 - 10 / 3) and last["clipped"] is True
    print(f"first end {first}, last end {last}")


def test_no_dip_has_no_window():
    flat = width_of([1.0, 0.99, 0.96, 0.95, 0.98, 1.02])
    print(f"flat profile {flat}")
    assert flat == {"width_ps": 0.0, "start_ps": None, "end_ps": None, "clipped": False}


def test_two_dips_add_up():
    # each inside point alone, crossings 5 ps on either side
    found = width_of([1.0, 0.9, 1.0, 1.0, 0.9, 1.0])
    print(f"two dips {found}")
    assert found["width_ps"] == pytest.approx(20.0)
    assert found["start_ps"] == pytest.approx(-55.0) and found["end_ps"] == pytest.approx(-15.0)
    assert found["clipped"] is False


def test_mirrored_dip_has_the_same_width():
    times = [-30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0]
    charges = [1.0, 0.97, 0.93, 0.78, 0.88, 0.96, 1.0]
    forward = width_of(charges, times=times)
    backward = width_of(charges[::-1], times=times)
    print(f"forward {forward}, mirrored {backward}")
    assert forward["width_ps"] == pytest.approx(backward["width_ps"])
    assert forward["start_ps"] == pytest.approx(-backward["end_ps"])
    assert forward["end_ps"] == pytest.approx(-backward["start_ps"])


def test_refinements_split_wide_crossings_only():
    times = [-10.0, 0.0, 10.0]
    # 1.008 against 0.9 is 12%, 0.972 against 0.9 is 8%
    wide = window.refinements(times, [1.0, 1.008, 0.9], 1.0)
    narrow = window.refinements(times, [1.0, 0.972, 0.9], 1.0)
    none = window.refinements(times, [1.2, 1.0, 1.2], 1.0)
    both = window.refinements(times, [0.9, 1.008, 0.9], 1.0)
    print(f"12% apart {wide}, 8% apart {narrow}, no crossing {none}, two crossings {both}")
    assert wide == [5.0] and narrow == [] and none == [] and both == [-5.0, 5.0]


def test_peak_span():
    times = [-20.0, -10.0, 0.0, 10.0, 20.0]
    spans = {name: window.peak_span(times, upsets) for name, upsets in (
        ("none", [False] * 5), ("one", [False, False, True, False, False]),
        ("several", [False, True, False, True, False]), ("first", [True, True, False, False, False]),
        ("last", [False, False, False, False, True]))}
    for name, span in spans.items():
        print(f"{name}: {span}")
    assert spans["none"] == {"span_ps": 0.0, "start_ps": None, "end_ps": None, "clipped": False}
    assert spans["one"] == {"span_ps": 0.0, "start_ps": 0.0, "end_ps": 0.0, "clipped": False}
    assert spans["several"] == {"span_ps": 20.0, "start_ps": -10.0, "end_ps": 10.0, "clipped": False}
    assert spans["first"] == {"span_ps": 10.0, "start_ps": -20.0, "end_ps": -10.0, "clipped": True}
    assert spans["last"] == {"span_ps": 0.0, "start_ps": 20.0, "end_ps": 20.0, "clipped": True}
    with pytest.raises(WindowError, match="2 times but 1 upset"):
        window.peak_span([0.0, 10.0], [True])
    with pytest.raises(WindowError, match="not true or false"):
        window.peak_span([0.0, 10.0], [True, 1])


def profiles_for_csv():
    dipped = profile("MH", [1.2, 1.19, 1.1, 1.05, 1.18] + [1.2] * 8, [False, False, True, True] + [False] * 9, 1.2)
    missed = profile("SH", [0.9] * 4 + [None] + [0.9] * 8, [False] * 13, 0.9, when="!SE", edge="inactive",
                     statuses=["found"] * 4 + ["open"] + ["found"] * 8)
    return [dipped, missed]


def test_csv_round_trip(tmp_path):
    profiles = profiles_for_csv()
    path = window.write_window_csv(tmp_path / "window" / "tt_0p70v_25c.csv", profiles, "pytest")
    rows = window.read_window_csv(path)
    print(f"{len(rows)} rows; first {rows[0]}")
    assert len(rows) == 26 and rows == window.window_rows(profiles)
    assert rows[0]["width_ps"] != "" and rows[0]["clipped"] == "false" and rows[0]["peak_span_ps"] == "10"
    assert rows[13]["width_ps"] == rows[13]["clipped"] == "" and rows[17]["status"] == "open"

    # read back the same numbers
    again = window.profiles_of(rows)
    assert again == profiles
    assert window.window_rows(again) == rows


def test_csv_refusals_name_the_line(tmp_path):
    path = window.write_window_csv(tmp_path / "window.csv", profiles_for_csv(), "pytest")
    good = path.read_text().split("\n")

    def refused(number, old, new, match):
        lines = list(good)
        lines[number - 1] = lines[number - 1].replace(old, new, 1)
        path.write_text("\n".join(lines))
        with pytest.raises(WindowError, match=match) as caught:
            window.read_window_csv(path)
        print(caught.value)

    with pytest.raises(WindowError, match="no window CSV"):
        window.read_window_csv(tmp_path / "none.csv")
    refused(1, "# Generated", "Generated", "line 1: no generated notice")
    refused(2, "peak_upsets", "peak_upset", "line 2: header is not")
    refused(5, ",run-bf", "", "line 5: 26 fields, not 27")
    refused(5, ",1,46.08,", ",2,46.08,", "line 5: stored_state '2' is not 0 or 1")
    refused(6, ",-200,", ",-2x0,", "line 6: reference_time_ps '-2x0' is not a number")
    refused(7, ",false,", ",no,", "line 7: peak_upsets 'no' is not true or false")
    refused(8, ",active,", ",passive,", "line 8: edge 'passive'")
    refused(9, ",101,", ",110,", "line 9: polarity '110'")


def test_rows_refuse_bad_records():
    bad_run = dict(profile("MH", [1.0, 1.0], [False, False]), run="a,b")
    with pytest.raises(WindowError, match="MH 101 active: run 'a,b'"):
        window.window_rows([bad_run])
    unsorted = profile("MH", [1.0, 1.0], [False, False])
    unsorted["points"].reverse()
    with pytest.raises(WindowError, match="do not rise strictly"):
        window.window_rows([unsorted])
    conflicting = window.window_rows([profile("MH", [1.0, 1.0], [False, False])])
    conflicting[1]["reference_fc"] = "1.1"
    with pytest.raises(WindowError, match="disagree on reference_fc"):
        window.profiles_of(conflicting)
    print("run with a comma, unsorted points and disagreeing rows refused")


def test_plot_writes_a_png_and_refuses_empty_profiles(tmp_path):
    profiles = profiles_for_csv()
    path = window.plot_profiles(profiles, tmp_path / "plots" / "window.png", f"{CELL} tt_0p70v_25c run-bf")
    signature = path.read_bytes()[:8]
    print(f"{path.name}: {path.stat().st_size} bytes, signature {signature!r}")
    assert signature == b"\x89PNG\r\n\x1a\n"

    with pytest.raises(WindowError, match="no profile"):
        window.plot_profiles([], tmp_path / "empty.png", "none")
    unfound = profile("MH", [None, None], [False, False], statuses=["open", "open"])
    with pytest.raises(WindowError, match="no point to draw"):
        window.plot_profiles([profiles[0], unfound], tmp_path / "unfound.png", "none")
    assert not (tmp_path / "empty.png").exists() and not (tmp_path / "unfound.png").exists()


@pytest.mark.parametrize("times, charges, reference_fc, match", [
    ([0.0, 10.0, 20.0], [1.0, 1.0], 1.0, "3 times but 2 charges"),
    ([0.0], [1.0], 1.0, "1 points"),
    ([0.0, 10.0, 10.0], [1.0, 1.0, 1.0], 1.0, "do not rise strictly"),
    ([0.0, 10.0, 5.0], [1.0, 1.0, 1.0], 1.0, "do not rise strictly"),
    ([0.0, 10.0], [1.0, None], 1.0, "charge at 10 ps is None"),
    ([0.0, 10.0], [math.nan, 1.0], 1.0, "charge at 0 ps is nan"),
    ([0.0, 10.0], [1.0, math.inf], 1.0, "charge at 10 ps is inf"),
    ([0.0, 10.0], [0.0, 1.0], 1.0, "charge at 0 ps is 0"),
    ([0.0, 10.0], [1.0, -0.5], 1.0, "charge at 10 ps is -0.5"),
    ([0.0, 10.0], [1.0, 1.0], 0.0, "reference charge 0"),
    ([0.0, 10.0], [1.0, 1.0], -1.0, "reference charge -1"),
    ([0.0, 10.0], [1.0, 1.0], math.inf, "reference charge inf"),
    ([0.0, 10.0], [1.0, 1.0], None, "reference charge None"),
])
def test_window_width_refusals(times, charges, reference_fc, match):
    with pytest.raises(WindowError, match=match) as caught:
        window.window_width(times, charges, reference_fc)
    print(caught.value)


# the sweep's plan: edges, references, held states

from ocf import specs, strike, timing  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}
CORNER = specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)


@pytest.mark.parametrize("cell, node, edges", [
    ("DFFHQNx1_ASAP7_75t_R", "MH", [("active", 0)]),
    ("DFFHQNx1_ASAP7_75t_R", "SH", [("active", 0), ("inactive", 1)]),
    ("DFFLQNx2_ASAP7_75t_R", "SS", [("active", 1), ("inactive", 0)]),
    ("DHLx1_ASAP7_75t_R", "MH", [("active", 0), ("inactive", 1)]),
    ("DLLx2_ASAP7_75t_R", "net085", [("active", 1), ("inactive", 0)]),
    ("ICGx2_ASAP7_75t_R", "MS", [("active", 0)]),
    ("SDFHx1_ASAP7_75t_R", "SS", [("active", 0), ("inactive", 1)]),
], ids=["master", "slave", "falling_slave", "high_latch", "low_latch", "gate", "scan_slave"])
def test_every_node_is_swept_at_the_active_edge_and_a_slave_at_its_own_too(cell, node, edges):
    assert window.swept_edges(CELLS[cell], node) == edges


@pytest.mark.parametrize("cell, node, edge, after", [
    ("DFFHQNx1_ASAP7_75t_R", "MH", "active", True),
    ("DFFHQNx1_ASAP7_75t_R", "SH", "active", False),
    ("DFFHQNx1_ASAP7_75t_R", "SH", "inactive", True),
    ("DFFLQNx2_ASAP7_75t_R", "MS", "active", True),
    ("DHLx1_ASAP7_75t_R", "net088", "active", False),
    ("DHLx1_ASAP7_75t_R", "net088", "inactive", True),
    ("DLLx2_ASAP7_75t_R", "MH", "active", False),
    ("DLLx2_ASAP7_75t_R", "MH", "inactive", True),
    ("ICGx2_ASAP7_75t_R", "MH", "active", True),
], ids=["master", "slave_active", "slave_inactive", "falling_master", "high_latch_opening", "high_latch_closing",
        "low_latch_opening", "low_latch_closing", "gate"])
def test_reference_lies_in_the_opaque_phase(cell, node, edge, after):
    # the node's latch holds at the clock level after the edge where the reference comes after it
    cell = CELLS[cell]
    before = dict(window.swept_edges(cell, node))[edge]
    offset = window.reference_offset(cell, CORNER, node, before)
    assert (offset > 0) is after and abs(offset) >= window.REFERENCE_PS
    assert cell.holding_clock(node) == (1 - before if after else before)
    # the output has settled at the bench's load by the reference, and the first sweep time follows the lead
    assert abs(offset) >= timing.settle_ps(CORNER, strike.bench_load_ff(cell))
    assert window.edge_time_ps(cell, CORNER) + window.SWEEP_PS[0] > strike.LEAD_PS


def test_window_states_keep_the_data_input_and_name_each_state_once():
    cell = CELLS["SDFHx1_ASAP7_75t_R"]
    spec = specs.read_strikes(ROOT / "strikes" / "default.toml", list(CELLS.values()))
    states = window.window_states(cell, CORNER, spec.of(cell.name))
    # both modes, both stored values, the clock before the active edge and before the inactive one
    assert len(states) == 8 and len({state.name for state in states}) == 8
    assert all(not state.turn and state.data == state.stored for state in states)
    assert {(state.held, state.clock) for state in states} == {
        (held, clock) for held in ((("SE", 0),), (("SE", 1),)) for clock in (0, 1)}


def point(time, charge, status="found", low=None):
    return {"time_ps": time, "qcrit_fc": charge if status == "found" else None, "low_fc": low,
            "high_fc": charge, "status": status, "peak_upsets": False}


@pytest.mark.parametrize("charges, expected", [((1.2, 0.8, 0.9), -50.0), ((0.9, 0.8, 1.2), -50.0),
                                               ((0.8, 0.9, 0.8), -60.0)], ids=["falling", "rising", "tie"])
def test_smallest_point_in_both_orders_and_the_earliest_of_a_tie(charges, expected):
    profile_record = {"cell": CELL, "node": "SH", "polarity": "101", "when": "", "edge": "inactive",
                      "points": [point(t, q) for t, q in zip((-60.0, -50.0, -40.0), charges)]}
    assert window.smallest_point(profile_record)["time_ps"] == expected


def test_out_of_reach_counts_at_its_largest_charge_struck():
    assert window.charge_of(point(0.0, None, "out of reach", low=8.0)) == 8.0
    assert window.charge_of(point(0.0, 0.7)) == 0.7


@pytest.mark.parametrize("shallow, deep", [(0.9, 0.6), (0.6, 0.9)], ids=["second_deeper", "first_deeper"])
def test_direct_check_strikes_the_deepest_slave_profile_of_each_flop(shallow, deep):
    profiles = [profile("MH", [0.1] * 13, [False] * 13), profile("SH", [0.1] * 13, [False] * 13),
                profile("SH", [1.0] * 6 + [shallow] + [1.0] * 6, [False] * 13, edge="inactive"),
                profile("SS", [1.0] * 6 + [deep] + [1.0] * 6, [False] * 13, edge="inactive")]
    flop = CELLS[CELL]
    chosen = window.checked_profiles([flop], profiles, [CELL])
    assert [(p["node"], p["edge"]) for p in chosen] == [("SS" if deep < shallow else "SH", "inactive")]
    with pytest.raises(WindowError, match="no slave profile around the inactive edge for DFFHQNx1"):
        window.checked_profiles([flop], profiles[:2], [CELL])


def test_a_profile_out_of_reach_everywhere_is_drawn_at_its_bounds(tmp_path):
    above = profile("SS", [None] * 3, [False] * 3, statuses=["out of reach"] * 3)
    for point in above["points"]:
        point["low_fc"] = 7.5
    path = window.plot_profiles([above], tmp_path / "above.png", "bounds only")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_rebuilt_rows_must_equal_the_committed_ones(tmp_path):
    committed = window.window_rows(profiles_for_csv())
    cell_rows = [row for row in committed if row["cell"] == CELL]
    assert window.rebuilt_differences(cell_rows, committed, CELL) == []
    changed = [dict(row) for row in cell_rows]
    changed[2]["qcrit_fc"] = "0.12345"
    found = window.rebuilt_differences(changed, committed, CELL)
    print(found)
    assert len(found) == 1 and "row 3" in found[0] and "qcrit_fc" in found[0]
    assert "rebuilt rows against" in window.rebuilt_differences(cell_rows[:-1], committed, CELL)[-1]
    assert "rebuilt rows against" in window.rebuilt_differences(cell_rows + cell_rows[-1:], committed, CELL)[-1]
    assert window.rebuilt_differences(cell_rows, [], CELL) == [f"{CELL} has no committed window rows"]
    # the run names the job's cache key, which changes with the measuring code
    assert window.rebuilt_differences([dict(row, run="deck other") for row in cell_rows], committed, CELL) == []
