"""Strike bench and upset rule tests"""

import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ocf import kit, pool, qcrit, specs, strike, timing
from ocf.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "strike"
CELLS = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}
DFFH = CELLS["DFFHQNx1_ASAP7_75t_R"]
DFFL = CELLS["DFFLQNx2_ASAP7_75t_R"]
CORNER = specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
VDD = CORNER.vdd
SITE = kit.StrikeSite("MH", "101", "MH", "MM0", 2, ("MM0",), "MH", "MS", "MS")
LOAD_FF = strike.bench_load_ff(DFFH)
AMPLITUDE_A = 40e-6
TAU_RISE_PS = 2.0
TAU_FALL_PS = 10.0


def bench(polarity="101", stored=1, cell=DFFH, node="MH", corner=CORNER):
    return strike.Bench(cell, corner, node, polarity, SITE, "nokit.sp", stored, TAU_RISE_PS, LOAD_FF)


def pulse(t, start, amplitude=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS):
    age = np.clip(t - start, 0.0, None)
    shape = np.exp(-age / (tau_fall_ps * 1e-12)) - np.exp(-age / (TAU_RISE_PS * 1e-12))
    return np.where(t > start, amplitude * shape, 0.0)


def run(bench, *, node_offset=0.0, partner_offset=0.0, out_offset=0.0, wrong_way=0.0, depth=0.3, node_flips=False,
        partner_flips=None, out_flips=False, charge_scale=1.0):
    """Waveforms of one strike on a 10 fs grid after the strike: the node, its partner and the output off their
    levels by a fraction of VDD toward mid-rail, a first move the wrong way, a dip of depth, and the state at the
    end; the partner flips with the node unless told otherwise."""
    start = bench.strike_ps * 1e-12
    stop = bench.stop_ps(TAU_FALL_PS) * 1e-12
    t = np.unique(np.concatenate([np.linspace(0.0, start, 301), np.arange(start, stop, 1e-14), [stop]]))
    held = VDD * bench.held_level
    away = -1 if bench.held_level else 1
    before = held + away * node_offset * VDD
    ps = 1e-12

    # the node: a wrong-way blip, a dip toward the opposite rail, then back or over
    knots = [(0.0, before), (start, before), (start + 2 * ps, before - away * wrong_way * VDD),
             (start + 4 * ps, before), (start + 20 * ps, before + away * depth * VDD)]
    knots += [(start + 60 * ps, VDD - held)] if node_flips else [(start + 60 * ps, before)]
    hit = np.interp(t, *zip(*knots))

    # the partner: at the opposite level, then flipped after the node or not
    partner_flips = node_flips if partner_flips is None else partner_flips
    other = VDD - held
    level = other - away * partner_offset * VDD
    partner = np.interp(t, [0.0, start + 30 * ps, start + 60 * ps], [level, level, held if partner_flips else level])

    # the output: off its level by out_offset, then flipped or not
    expected = VDD * bench.expected_output(bench.stored)
    toward = 1 if expected == 0 else -1
    level = expected + toward * out_offset * VDD
    out = np.interp(t, [0.0, start + 30 * ps, start + 60 * ps], [level, level, VDD - expected if out_flips else level])
    return t, out, hit, partner, charge_scale * pulse(t, start)


def judge(bench, amplitude_a=AMPLITUDE_A, **shape):
    return strike.judge(*run(bench, **shape), bench=bench, amplitude_a=amplitude_a, tau_fall_ps=TAU_FALL_PS)


def names_the_strike(text, cell=DFFH, corner=CORNER, node="MH", polarity="101"):
    print(text)
    for part in (cell.name, corner.name, f"node {node}", f"polarity {polarity}"):
        assert part in text


def stopped(bench, message, **shape):
    """The IntegrityError of a strike, checked to name the cell, corner, node and polarity."""
    with pytest.raises(strike.IntegrityError, match=message) as err:
        judge(bench, **shape)
    names_the_strike(str(err.value), bench.cell, bench.corner, bench.node, bench.polarity)
    return str(err.value)


# the rules of judge, each just inside and just past its bound

@pytest.mark.parametrize("polarity", ["101", "010"])
def test_clean_strike_passes(polarity):
    verdict = judge(bench(polarity))
    assert not verdict.upset
    assert verdict.charge_fc == pytest.approx(AMPLITUDE_A * (TAU_FALL_PS - TAU_RISE_PS) * 1e3, rel=1e-12)
    print(f"{polarity}: no upset, {verdict.charge_fc:.4g} fC over {verdict.points} points")


@pytest.mark.parametrize("polarity", ["101", "010"])
def test_node_off_its_rail_before_the_strike(polarity):
    judge(bench(polarity), node_offset=0.099)
    stopped(bench(polarity), "the node is at .* before the strike", node_offset=0.101)


@pytest.mark.parametrize("polarity", ["101", "010"])
def test_partner_off_its_rail_before_the_strike(polarity):
    judge(bench(polarity), partner_offset=0.099)
    stopped(bench(polarity), "the partner MS is not at .* before the strike", partner_offset=0.101)


@pytest.mark.parametrize("stored", [0, 1])
def test_output_off_its_level_before_the_strike(stored):
    judge(bench(stored=stored), out_offset=0.099)
    stopped(bench(stored=stored), "the output is not at .* before the strike", out_offset=0.101)


@pytest.mark.parametrize("polarity", ["101", "010"])
def test_first_excursion_must_leave_the_held_rail(polarity):
    # a blip under 0.1% of VDD the wrong way is not an excursion, the dip after it is
    judge(bench(polarity), wrong_way=0.0009)
    stopped(bench(polarity), "first excursion .* toward the rail the node holds", wrong_way=0.0011)
    stopped(bench(polarity), "never moves by 0.1% of VDD", depth=0.0009)


@pytest.mark.parametrize("scale", [0.9901, 1.0099])
def test_charge_within_one_percent_passes(scale):
    judge(bench(), charge_scale=scale)


@pytest.mark.parametrize("scale", [0.9899, 1.0101])
def test_charge_past_one_percent_stops(scale):
    stopped(bench(), "integrated charge .* differs from the closed form", charge_scale=scale)


def test_upset_when_node_and_partner_have_flipped():
    assert judge(bench("101"), node_flips=True, out_flips=True, depth=0.6).upset
    assert judge(bench("010", stored=0), node_flips=True, out_flips=True, depth=0.6).upset
    assert not judge(bench("010", stored=0)).upset


@pytest.mark.parametrize("polarity, stored", [("101", 1), ("010", 0)])
def test_output_is_not_read_at_the_end(polarity, stored):
    # the output of a heavily loaded cell can still be on its way when node and partner have settled
    assert judge(bench(polarity, stored), node_flips=True, depth=0.6).upset
    assert not judge(bench(polarity, stored), out_flips=True).upset
    waveforms = ending_at(bench(polarity, stored), output=0.5, flipped=True)
    assert strike.judge(*waveforms, bench=bench(polarity, stored), amplitude_a=AMPLITUDE_A,
                        tau_fall_ps=TAU_FALL_PS).upset
    print(f"{polarity} storing {stored}: upset read from node and partner alone")


@pytest.mark.parametrize("node_flips, partner_flips", [(True, False), (False, True)])
def test_node_and_partner_that_disagree_are_unsettled(node_flips, partner_flips):
    # the partner may still be on its way, so the striker runs such a strike again with a longer recovery
    with pytest.raises(strike.Unsettled, match="at the end of the run the node has") as err:
        judge(bench(), node_flips=node_flips, partner_flips=partner_flips, depth=0.6)
    print(err.value)
    assert bench().where() in str(err.value)


@pytest.mark.parametrize("node_flips, partner_flips", [(True, False), (False, True)])
def test_disagreement_message_says_what_flipped(node_flips, partner_flips):
    with pytest.raises(MeasureError) as err:
        judge(bench(), node_flips=node_flips, partner_flips=partner_flips, depth=0.6)
    node = "the node has flipped" if node_flips else "the node has not flipped"
    partner = "the partner has flipped" if partner_flips else "the partner has not flipped"
    assert node in str(err.value) and partner in str(err.value)


# a latch still resolving at the end of the run

def ending_at(bench, node=0.0, partner=0.0, output=0.0, flipped=False):
    """A strike whose node, partner and output end a fraction of VDD short of their rails, the node and partner
    flipped or not."""
    t, out, hit, partner_wave, current = run(bench, node_flips=flipped, depth=0.6 if flipped else 0.3)
    out, hit, partner_wave = out.copy(), hit.copy(), partner_wave.copy()
    for wave, fraction in ((hit, node), (partner_wave, partner), (out, output)):
        wave[-1] += fraction * VDD if wave[-1] < VDD / 2 else -fraction * VDD
    return t, out, hit, partner_wave, current


@pytest.mark.parametrize("fraction, settled", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("which", ["node", "partner"])
def test_node_or_partner_off_a_rail_at_the_end_is_unsettled(which, fraction, settled):
    struck = bench()
    waveforms = ending_at(struck, **{which: fraction})
    if settled:
        assert not strike.judge(*waveforms, bench=struck, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS).upset
        return
    with pytest.raises(strike.Unsettled, match=f"the {which}.* is at .* not yet at a rail") as err:
        strike.judge(*waveforms, bench=struck, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS)
    print(err.value)


def test_output_off_a_rail_at_the_end_is_settled():
    struck = bench()
    waveforms = ending_at(struck, output=0.5)
    assert not strike.judge(*waveforms, bench=struck, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS).upset


class Resolving(strike.Striker):
    """A striker whose runs end unsettled until the recovery reaches a given number of settle windows."""

    def __init__(self, struck, resolved_at, which="node"):
        super().__init__(struck, "test", ".")
        self.resolved_at = resolved_at
        self.which = which
        self.recoveries = []

    def simulate(self, amplitude_a, tau_fall_ps, text=None, recovery=1):
        self.recoveries.append(recovery)
        fraction = 0.0 if recovery >= self.resolved_at else 0.3
        t, out, hit, partner, current = ending_at(self.bench, **{self.which: fraction})
        # the clock held at the bench's level, as the deck holds it
        return {"time": t, "v(out)": out, "v(hit)": hit, "v(part)": partner, "i(vsense)": current,
                "v(clk)": np.full_like(t, VDD * self.bench.clock)}


@pytest.mark.parametrize("which", ["node", "partner"])
@pytest.mark.parametrize("resolved_at, recoveries", [(1, [1]), (4, [1, 4]), (16, [1, 4, 16])])
def test_unsettled_strike_runs_again_with_a_longer_recovery(resolved_at, recoveries, which):
    striker = Resolving(bench(), resolved_at, which)
    assert not striker.run(AMPLITUDE_A, TAU_FALL_PS).upset
    assert striker.recoveries == recoveries


def test_strike_unsettled_after_every_extension_fails():
    striker = Resolving(bench(), 64)
    with pytest.raises(strike.Unsettled, match="after 16 settle windows of recovery"):
        striker.run(AMPLITUDE_A, TAU_FALL_PS)
    assert striker.recoveries == [1, 4, 16]


# the length of a run

def test_recovery_lengthens_the_run_by_settle_windows():
    struck = bench()
    assert struck.stop_ps(TAU_FALL_PS, 4) - struck.stop_ps(TAU_FALL_PS) == pytest.approx(3 * struck.recovery)
    assert struck.stop_ps(TAU_FALL_PS, 16) - struck.stop_ps(TAU_FALL_PS) == pytest.approx(15 * struck.recovery)


@pytest.mark.parametrize("cell", [DFFH, DFFL], ids=["x1", "x2"])
def test_run_is_the_lead_five_fall_constants_and_the_recovery(cell):
    # the recovery is the latch loop's settle window, at the smallest load whatever the bench drives
    struck = bench(cell=cell)
    recovery = timing.settle_ps(CORNER, timing.loads_ff(cell.drive)[0])
    assert struck.strike_ps == strike.LEAD_PS == 10
    assert struck.recovery == pytest.approx(recovery)
    assert struck.stop_ps(TAU_FALL_PS) == pytest.approx(10 + 5 * TAU_FALL_PS + recovery)
    print(f"{cell.name}: strike at {struck.strike_ps} ps, run of {struck.stop_ps(TAU_FALL_PS):.4g} ps")


def test_bench_drives_the_largest_load_of_the_delay_index():
    assert strike.bench_load_ff(DFFH) == 46.08 and strike.bench_load_ff(DFFL) == 92.16
    assert strike.bench_load_ff(DFFL) == max(timing.loads_ff(DFFL.drive))


# closed forms of the pulse

def test_window_charge_by_numerical_integral():
    # 25 ps holds most but not all of a 10 ps pulse, so neither exponential term may be dropped
    window = 25e-12
    t = np.linspace(0.0, window, 2_000_001)
    numerical = np.trapezoid(pulse(t, -1e-30), t)
    closed = strike.window_charge(AMPLITUDE_A, TAU_RISE_PS * 1e-12, TAU_FALL_PS * 1e-12, window)
    print(f"window charge {closed * 1e15:.6f} fC, numerical {numerical * 1e15:.6f} fC")
    assert closed == pytest.approx(numerical, rel=1e-6)


def test_total_charge_by_hand():
    # 40 uA times (10 ps - 2 ps) is 0.32 fC
    charge = strike.total_charge(AMPLITUDE_A, TAU_RISE_PS * 1e-12, TAU_FALL_PS * 1e-12)
    assert charge == pytest.approx(0.32e-15, rel=1e-9)
    t = np.linspace(0.0, 400e-12, 4_000_001)
    assert charge == pytest.approx(np.trapezoid(pulse(t, -1e-30), t), rel=1e-5)
    assert strike.window_charge(AMPLITUDE_A, 2e-12, 10e-12, 1.0) == pytest.approx(charge, rel=1e-12)
    assert strike.amplitude_of(0.32e-15, 2e-12, 10e-12) == pytest.approx(AMPLITUDE_A, rel=1e-12)
    for tau_fall in (10e-12, 60e-12):
        assert strike.amplitude_of(strike.total_charge(7e-6, 2e-12, tau_fall), 2e-12, tau_fall) == \
            pytest.approx(7e-6, rel=1e-12)


# the charge limit

class Ran(Exception):
    pass


def test_strike_above_the_limit_is_refused_before_any_run(tmp_path, monkeypatch):
    def simulate(run_dir):
        raise Ran(run_dir)
    monkeypatch.setattr(pool, "_simulate", simulate)
    striker = strike.Striker(bench(), "limit", tmp_path)
    tau_rise, tau_fall = TAU_RISE_PS * 1e-12, TAU_FALL_PS * 1e-12
    with pytest.raises(strike.IntegrityError, match="lies above the 50 fC limit") as err:
        striker.simulate(strike.amplitude_of(50.001e-15, tau_rise, tau_fall), TAU_FALL_PS)
    print(err.value)
    assert bench().where() in str(err.value)
    assert list(tmp_path.iterdir()) == [] and striker.runs == 0

    # exactly at the limit the strike goes on to ngspice
    with pytest.raises(Ran):
        striker.simulate(strike.amplitude_of(50e-15, tau_rise, tau_fall), TAU_FALL_PS)


# the held state: a write cycle, then two settle windows at the final levels

def levels(text):
    numbers = [float(x) for x in text.split()]
    return [(t * 1e12, v / VDD) for t, v in zip(numbers[::2], numbers[1::2])]


HOLDING = [(DFFH, "MH", 1), (DFFH, "SH", 0), (DFFL, "MH", 0), (DFFL, "SH", 1)]
HOLDING_IDS = ["rising_master", "rising_slave", "falling_master", "falling_slave"]


@pytest.mark.parametrize("cell, node, holding", HOLDING, ids=HOLDING_IDS)
@pytest.mark.parametrize("stored", [0, 1])
def test_clock_ends_holding_and_data_turns_over(cell, node, holding, stored):
    state = strike.HeldState(cell, CORNER, strike.bench_load_ff(cell), stored, cell.holding_clock(node))
    clock, data, turned, stop = state.events()
    assert state.clock == holding
    assert clock[0][1] == int(cell.active_edge == "fall") and clock[-1][1] == holding
    assert data[0][1] == stored and data[-1][1] == 1 - stored == state.data

    # the data input turns over once the latch holds, then two settle windows pass before the snapshot
    turn = max(t for t, level in data if level == stored)
    assert turn >= clock[-1][0] and turned == data[-1][0]
    assert stop == pytest.approx(turned + 2 * state.settle)
    assert state.settle == pytest.approx(timing.settle_ps(CORNER, strike.bench_load_ff(cell)))
    assert all(b[0] > a[0] for a, b in zip(clock, clock[1:])) and all(b[0] > a[0] for a, b in zip(data, data[1:]))
    print(f"{cell.name} {node} storing {stored}: clock {clock}, data {data}, snapshot at {stop:.1f} ps")


@pytest.mark.parametrize("cell, node, holding", HOLDING, ids=HOLDING_IDS)
@pytest.mark.parametrize("stored", [0, 1])
def test_snapshot_deck_writes_and_the_strike_deck_holds_the_final_levels(tmp_path, cell, node, holding, stored):
    state = strike.HeldState(cell, CORNER, strike.bench_load_ff(cell), stored, holding)
    clock, data, _, stop = state.events()

    # the snapshot deck runs the write cycle from uic, its window the last settle window
    deck = state.deck(tmp_path / "cell.sp")
    assert deck.name == state.name and deck.measure.keywords["window_start_ps"] == pytest.approx(stop - state.settle)
    clock_line = re.search(r"^vclk clk 0 pwl\((.*)\)$", deck.text, re.M).group(1)
    data_line = re.search(r"^vd d 0 pwl\((.*)\)$", deck.text, re.M).group(1)
    for line, points in ((clock_line, clock), (data_line, data)):
        assert np.allclose(levels(line), points, rtol=1e-9, atol=1e-9)
    assert re.search(r"^tran 1e-12 \S+ 0 2e-11 uic$", deck.text, re.M)

    # the strike deck holds the clock and data at the write cycle's final levels, from its operating point
    text = strike.Striker(bench(stored=stored, cell=cell, node=node), "levels", tmp_path).template
    assert float(re.search(r"^vclk clk 0 (\S+)$", text, re.M).group(1)) == pytest.approx(clock[-1][1] * VDD)
    assert float(re.search(r"^vd d 0 (\S+)$", text, re.M).group(1)) == pytest.approx(data[-1][1] * VDD)
    assert "pwl(" not in text.split("vmark")[0] and " uic" not in text
    print(f"{state.name}: held at clock {clock[-1][1]}, data {data[-1][1]}")


def test_held_states_are_named_apart():
    names = {strike.HeldState(DFFH, CORNER, load, stored, clock, step).name
             for load in (23.04, 46.08) for stored in (0, 1) for clock in (0, 1) for step in (1, 0.5)}
    assert len(names) == 16
    print(sorted(names)[:2])


# the bench on the snapshot of its held state

def record(stored, swapped=False, inner=0.3):
    """A snapshot with MH at the stored value (its complement where swapped), MS opposite and QN inverted."""
    level = 1 - stored if swapped else stored
    values = {"x1.mh": level * VDD, "x1.ms": (1 - level) * VDD, "out": (1 - stored) * VDD, "x1.n_inner": inner}
    return {"values": values, "moves": {name: 0.0 for name in values}, "time_points": 900 + stored,
            "stop_ps": 1000.0}


def records(swapped=False):
    return {0: record(0, swapped), 1: record(1, swapped)}


def held(snapshots, polarity="101", stored=None):
    return strike.held_bench(DFFH, CORNER, "MH", polarity, SITE, "nokit.sp", TAU_RISE_PS, LOAD_FF, snapshots,
                             stored=stored)


def refused(snapshots, message, polarity="101", stored=None):
    with pytest.raises(strike.IntegrityError, match=message) as err:
        held(snapshots, polarity, stored)
    names_the_strike(str(err.value), polarity=polarity)


@pytest.mark.parametrize("swapped", [False, True], ids=["node_follows", "node_inverts"])
@pytest.mark.parametrize("polarity", ["101", "010"])
def test_stored_state_is_where_the_node_holds_the_polarity_level(polarity, swapped):
    struck = held(records(swapped), polarity)
    expected = int(polarity == "101") ^ int(swapped)
    assert struck.stored == expected
    assert struck.snapshot == tuple(sorted(record(expected, swapped)["values"].items()))
    print(f"{polarity}, node {'inverting' if swapped else 'following'}: storing {struck.stored}")


def test_given_stored_state_is_kept():
    assert held(records(), "101", stored=1).stored == 1
    refused(records(), "in the snapshot storing 0, the node is at 0.000 V", "101", stored=0)


def test_initial_conditions_rename_the_node_and_partner():
    struck = held({0: record(0), 1: record(1, inner=0.1234567)})
    lines = struck.initial_lines().splitlines()
    print(lines)
    assert lines == [".ic v(out)=0.000000 v(hit)=0.700000 v(part)=0.000000 v(x1.n_inner)=0.123457"]

    # six nodes to a line
    many = {**record(1), "values": {**record(1)["values"], **{f"x1.n{k}": 0.35 for k in range(10)}}}
    many["moves"] = {name: 0.0 for name in many["values"]}
    lines = held({0: record(0), 1: many}).initial_lines().splitlines()
    assert [len(line.split()) - 1 for line in lines] == [6, 6, 2]
    assert all(line.startswith(".ic v(") for line in lines)


def shifted(snapshots, stored, name, value=None, move=None):
    changed = copy.deepcopy(snapshots)
    if value is not None:
        changed[stored]["values"][name] = value
    if move is not None:
        changed[stored]["moves"][name] = move
    return changed


def toward_mid(volts, fraction):
    return volts + fraction * VDD if volts < VDD / 2 else volts - fraction * VDD


WATCHED = {"node": "x1.mh", "partner": "x1.ms", "output": "out"}


@pytest.mark.parametrize("fraction, passed", [(0.0099, True), (0.0100, False)])
@pytest.mark.parametrize("which", list(WATCHED))
def test_snapshot_still_moving_stops(which, fraction, passed):
    snapshots = shifted(records(), 1, WATCHED[which], move=fraction * VDD)
    if passed:
        assert held(snapshots).stored == 1
        return
    refused(snapshots, "still moves by .* over its last settle window")


def test_snapshot_moving_elsewhere_is_no_fault():
    # only the node, its partner and the output are held to the settle rule
    assert held(shifted(records(), 1, "x1.n_inner", move=0.2 * VDD)).stored == 1


@pytest.mark.parametrize("fraction, passed", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("which", list(WATCHED))
def test_snapshot_off_its_rail_stops(which, fraction, passed):
    name = WATCHED[which]
    snapshots = shifted(records(), 1, name, toward_mid(records()[1]["values"][name], fraction))
    if passed:
        assert held(snapshots).stored == 1
        return
    refused(snapshots, "not within 10% of VDD", stored=1)
    if which == "node":
        # without a stored state given, no snapshot holds the node at the polarity's level
        refused(snapshots, "no single stored state gives it the polarity's level")
    else:
        refused(snapshots, "not within 10% of VDD")


@pytest.mark.parametrize("stored", [0, 1])
def test_missing_snapshot_stops(tmp_path, stored):
    refused({1 - stored: record(1 - stored)}, f"no snapshot storing {stored}", stored=stored)

    # the bench of a spec looks its snapshots up by held state
    entry = specs.Strike(DFFH.name, "MH", "101", TAU_RISE_PS, (10.0, 20.0), 40.0)
    state = strike.HeldState(DFFH, CORNER, LOAD_FF, stored, DFFH.holding_clock("MH"))
    others = {strike.HeldState(DFFH, CORNER, LOAD_FF, 1 - stored, state.clock).name: record(1 - stored)}
    with pytest.raises(strike.IntegrityError, match=f"no snapshot {re.escape(state.name)} was taken") as err:
        qcrit.bench(DFFH, CORNER, entry, tmp_path, others)
    names_the_strike(str(err.value))


@pytest.mark.parametrize("stored", [0, 1])
def test_failed_snapshot_stops(stored):
    snapshots = {**records(), stored: "ngspice reported 'doAnalyses: TRAN: Timestep too small' (exit 0)"}
    refused(snapshots, f"the snapshot storing {stored} did not run \\(ngspice reported")


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("which", list(WATCHED))
def test_snapshot_without_a_node_stops(which, stored):
    snapshots = copy.deepcopy(records())
    del snapshots[stored]["values"][WATCHED[which]]
    refused(snapshots, f"the snapshot storing {stored} has no node {WATCHED[which]}")


def garbled(kind):
    snapshots = copy.deepcopy(records())
    if kind == "no_values":
        del snapshots[1]["values"]
    elif kind == "no_moves":
        del snapshots[1]["moves"]
    elif kind == "text_value":
        snapshots[1]["values"]["x1.mh"] = "0.7 V"
    elif kind == "nan_value":
        snapshots[1]["values"]["x1.ms"] = math.nan
    return snapshots


@pytest.mark.parametrize("kind", ["no_values", "no_moves", "text_value", "nan_value"])
def test_garbled_snapshot_stops(kind):
    # every snapshot fault stops the command with the strike named, never with a KeyError or TypeError
    refused(garbled(kind), "snapshot")


# hand calculation: a bare 1 fF capacitor upsets at C VDD / 2

CAPACITOR_F = 1e-15
CAPACITOR = specs.Cell("nokit_CAP", "flip-flop", "CLK", "rise", "D", "QN", False, 1,
                       storage=(("X", "master"), ("Y", "master")))
CAPACITOR_SITE = kit.StrikeSite("X", "101", "X", "c1", 0, (), "X", "Y", "Y")


@pytest.fixture
def capacitor_ports(monkeypatch):
    kit_ports = kit.cell_ports
    monkeypatch.setattr(kit, "cell_ports", lambda name, netlist=None: ["VSS", "VDD", "CLK", "D", "QN"]
                        if name == CAPACITOR.name else kit_ports(name, netlist))


def capacitor_snapshot(stored, vdd):
    """The capacitor's held state, written by hand: X at the stored value, Y and its driver opposite, QN
    following X."""
    values = {"x1.x": stored * vdd, "x1.y": (1 - stored) * vdd, "x1.yd": (1 - stored) * vdd, "out": stored * vdd}
    return {"values": values, "moves": {name: 0.0 for name in values}, "time_points": 2, "stop_ps": 0.0}


@pytest.mark.parametrize("vdd", [0.7, 0.5])
@pytest.mark.parametrize("tau_fall_ps", [10.0, 60.0])
def test_bare_capacitor_upsets_at_half_its_charge(tmp_path, capacitor_ports, vdd, tau_fall_ps):
    corner = specs.Corner(f"tt_{vdd:.2f}v_25c".replace(".", "p"), "tt", vdd, 25.0)
    snapshots = {stored: capacitor_snapshot(stored, vdd) for stored in (0, 1)}
    struck = strike.held_bench(CAPACITOR, corner, "X", "101", CAPACITOR_SITE, str(CASES / "nokit_cap.sp"),
                               TAU_RISE_PS, strike.bench_load_ff(CAPACITOR), snapshots)
    assert struck.stored == 1

    # stage the run folder as the pool does
    run_dir = tmp_path / "run"
    pool._stage(run_dir, pool.Deck(CAPACITOR.name, "", struck.files(), None), kit.osdi_path().resolve())
    striker = strike.Striker(struck, "hand calculation", run_dir)

    first = qcrit.start_fc(40, TAU_RISE_PS, tau_fall_ps)
    point = qcrit.search(striker, tau_fall_ps, first, qcrit.FINE_WIDTH, bisect_limit=qcrit.FINE_BISECT_LIMIT)
    expected = CAPACITOR_F * vdd / 2 * 1e15
    print(f"{vdd} V, {tau_fall_ps:g} ps: {point['status']} {point['qcrit_fc']} fC against {expected:.4g} fC "
          f"after {striker.runs} runs")
    assert point["status"] == "found"
    assert point["qcrit_fc"] == pytest.approx(expected, rel=0.01)


# a real cell at the largest load: the upset is read at the node and its partner

@pytest.fixture(scope="module")
def loaded_slave(tmp_path_factory):
    """DFFLQNx2's SH, 101, 10 ps at ss_0p63v_m40c with 92.16 fF on QN, struck at three times a charge that
    upsets: the bench, the verdict and the waveforms."""
    tmp_path = tmp_path_factory.mktemp("loaded_slave")
    corner = next(c for c in specs.read_corner_files([ROOT / "corners" / "default.toml"]) if c.name == "ss_0p63v_m40c")
    load = strike.bench_load_ff(DFFL)
    assert load == 92.16
    entry = specs.Strike(DFFL.name, "SH", "101", TAU_RISE_PS, (10.0,), 40.0)

    # snapshots of both stored values, then the bench
    print(f"{DFFL.name} at {corner.name}: snapshots at {load:g} fF")
    states = qcrit.held_states(DFFL, corner, ["SH"], load)
    snapshots = qcrit.take_snapshots(states, tmp_path, 2)
    for name, taken in snapshots.items():
        assert not isinstance(taken, str), taken
        print(f"{name}: {taken['time_points']} time points")
    struck = qcrit.bench(DFFL, corner, entry, tmp_path / "netlists", snapshots)
    print(f"storing {struck.stored}, node at {struck.site.terminal}, partner {struck.site.partner} at "
          f"{struck.site.partner_terminal}, run of {struck.stop_ps(10.0):.1f} ps")

    # a charge that upsets, found by doubling
    run_dir = tmp_path / "run"
    pool._stage(run_dir, pool.Deck(DFFL.name, "", struck.files(), None), kit.osdi_path().resolve())
    striker = strike.Striker(struck, "output not read", run_dir)
    upsetting = next((charge for charge in (2.0, 4.0, 8.0) if striker.upsets(charge, 10.0)), None)
    print(f"first upset at {upsetting} fC")
    assert upsetting is not None

    # three times that charge
    amplitude = strike.amplitude_of(3 * upsetting * 1e-15, TAU_RISE_PS * 1e-12, 10e-12)
    verdict = striker.run(amplitude, 10.0)
    plot = striker.simulate(amplitude, 10.0)
    waves = {name: np.asarray(plot[name]) for name in ("time", "v(hit)", "v(part)", "v(out)")}
    print(f"{3 * upsetting:g} fC: upset {verdict.upset}, at {1e12 * waves['time'][-1]:.1f} ps node "
          f"{waves['v(hit)'][-1]:.4f} V, partner {waves['v(part)'][-1]:.4f} V, output {waves['v(out)'][-1]:.4f} V "
          f"from {waves['v(out)'][0]:.4f} V")
    return struck, verdict, waves, corner.vdd


def test_upset_of_a_loaded_slave_is_read_at_node_and_partner(loaded_slave):
    struck, verdict, waves, vdd = loaded_slave
    assert verdict.upset
    assert abs(waves["v(hit)"][-1] - vdd * (1 - struck.held_level)) < 0.1 * vdd
    assert abs(waves["v(part)"][-1] - vdd * struck.held_level) < 0.1 * vdd


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the case was written to show a loaded output still short of mid-rail at the end of the run, "
    "where it could not tell the upset; at this corner QN passed mid-rail 166 ps after the strike and ends at "
    "0.60 V of 0.63 V, so the output would also show this upset, and the case does not show why the output is "
    "left out of the verdict"))
def test_loaded_output_has_not_turned_at_the_end_of_the_run(loaded_slave):
    struck, verdict, waves, vdd = loaded_slave
    out, t = waves["v(out)"], waves["time"] * 1e12
    crossed = np.flatnonzero(np.abs(out - out[0]) > vdd / 2)
    if len(crossed):
        print(f"the output passed mid-rail at {t[crossed[0]]:.1f} ps")
    assert abs(out[-1] - out[0]) < vdd / 2


# the output's last edge must end before the snapshot's last settle window

@pytest.mark.parametrize("end_ps, passed", [(899.9, True), (900.1, False), (None, False)],
                         ids=["ends_before", "ends_inside", "never_ends"])
def test_output_turning_inside_the_last_window_stops(end_ps, passed):
    snapshots = records()
    snapshots[1] = {**snapshots[1], "window_start_ps": 900.0,
                    "output_turn": {"edge": "fall", "cross_ps": 850.0, "start_ps": 820.0, "end_ps": end_ps}}
    print(f"output's last edge ends at {end_ps} ps, window from 900 ps")
    if passed:
        assert held(snapshots).stored == 1
        return
    refused(snapshots, "the output's last edge ends at .* not before the last settle window")


def test_snapshot_measures_the_output_edge_and_the_largest_mover(tmp_path, monkeypatch):
    # a write at 100 ps: the output rises from 10% at 104 ps to 90% at 136 ps, a stack node drifts 3 mV a ns
    t = np.linspace(0.0, 1e-9, 1001)
    waves = {"time": t, "v(out)": np.interp(t, [0.0, 100e-12, 140e-12, 1e-9], [0.0, 0.0, VDD, VDD]),
             "v(vdd)": np.full_like(t, VDD), "v(x1.mh)": np.zeros_like(t), "v(x1.n_drift)": 0.2 + 3e-3 * t / 1e-9,
             "i(vvdd)": np.zeros_like(t)}

    class Plot:
        names = list(waves)

        def __getitem__(self, name):
            return waves[name]

    monkeypatch.setattr(strike, "read_raw", lambda path: [Plot()])
    record = strike.measure_snapshot(tmp_path, pool.Deck("nokit snapshot", "", (), None), window_start_ps=500.0)
    print(record["output_turn"], record["largest_move"])
    turn = record["output_turn"]
    assert turn["edge"] == "rise" and turn["cross_ps"] == pytest.approx(120.0, abs=0.01)
    assert turn["start_ps"] == pytest.approx(104.0, abs=0.01) and turn["end_ps"] == pytest.approx(136.0, abs=0.01)
    assert record["largest_move"]["node"] == "x1.n_drift"
    assert record["largest_move"]["volts"] == pytest.approx(1.5e-3, abs=2e-6)
    assert set(record["values"]) == {"out", "x1.mh", "x1.n_drift"}


# the scan flop's held states: SE tied, D and SI both follow the data input

SCAN = CELLS["SDFHx1_ASAP7_75t_R"]


@pytest.mark.parametrize("held, ports", [
    # the kit orders the ports VSS VDD CLK SE D SI QN
    ((), "vss vdd clk vss d vss out"),
    ((("SE", 0),), "vss vdd clk vss d d out"),
    ((("SE", 1),), "vss vdd clk vdd d d out"),
], ids=["first_entry", "scan_low", "scan_high"])
def test_held_inputs_are_tied_and_the_others_follow_the_data_input(tmp_path, held, ports):
    state = strike.HeldState(SCAN, CORNER, strike.bench_load_ff(SCAN), 1, 1, strike.STEP_PS, held)
    text = state.deck(tmp_path / "cell.sp").text
    instance = re.search(r"^x1 .*$", text, re.M).group(0)
    print(instance, "|", state.describe())
    assert instance == f"x1 {ports} SDFHx1_ASAP7_75t_R"
    assert state.followers() == (("D",) if not held else ("D", "SI"))
    assert ("D and SI at 0" in state.describe()) == bool(held)


def test_held_states_of_the_two_scan_modes_are_named_apart():
    names = [strike.HeldState(SCAN, CORNER, 46.08, 1, 1, 1, held).name for held in ((), (("SE", 0),), (("SE", 1),))]
    assert names[0].endswith("_step1") and names[1].endswith("_step1_SE0") and names[2].endswith("_step1_SE1")


def test_polarity_that_no_state_allows_names_the_spec_table():
    # a node at the same level in both stored states
    snapshots = {0: record(0), 1: {**record(1), "values": {**record(1)["values"], "x1.mh": 0.0}}}
    with pytest.raises(strike.IntegrityError, match=re.escape("(strikes.toml, strike 3, key 'polarity')")) as err:
        strike.held_bench(DFFH, CORNER, "MH", "101", SITE, "nokit.sp", TAU_RISE_PS, LOAD_FF, snapshots,
                          origin="strikes.toml, strike 3")
    print(err.value)
    assert "no single stored state gives it the polarity's level" in str(err.value)


# the window bench: a clock edge in the run, the strike around it, the state read before the edge

def edge_bench(offset_ps=20.0, polarity="101", stored=1, node="MH"):
    return strike.EdgeBench(DFFH, CORNER, node, polarity, SITE, "nokit.sp", stored, TAU_RISE_PS, LOAD_FF,
                            turn=False, edge_ps=300.0, before=0, offset_ps=offset_ps)


def test_edge_bench_turns_the_clock_at_its_edge_and_strikes_around_it(tmp_path):
    bench = edge_bench(-40.0)
    assert bench.strike_ps == 260.0 and bench.state_check_ps == strike.LEAD_PS < bench.strike_ps
    assert bench.clock == 0 and bench.state().data == bench.stored == 1
    points = levels(re.search(r"pwl\((.*)\)", bench.clock_source(VDD)).group(1))
    # the clock's 50% point lies on the edge, with the fast ramp around it
    assert points[0] == (0.0, 0.0) and points[-1][1] == pytest.approx(1.0)
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(300.0)
    assert points[2][0] - points[1][0] == pytest.approx(timing.FAST_RAMP_PS)
    text = strike.Striker(bench, "edge", tmp_path).template
    assert re.search(r"^vclk clk 0 pwl\(", text, re.M) and re.search(r"^vd d 0 0\.7$", text, re.M)
    assert "-40 ps from the rising clock edge" in bench.where()
    print(bench.where())


def feedthrough(bench, bump=0.004, **shape):
    """A strike's waveforms with the clock edge's own bump on the node, toward the rail it holds, just before the
    strike's effect, and the same bump alone as the baseline."""
    t, out, hit, partner, current = run(bench, **shape)
    toward = 1 if bench.held_level else -1
    edge = bench.strike_ps * 1e-12
    bumped = toward * bump * VDD * np.interp(t, [edge, edge + 2e-12, edge + 4e-12], [0, 1, 0])
    baseline = (t, np.full_like(t, VDD * bench.held_level) + bumped)
    return (t, out, hit + bumped, partner, current), baseline


@pytest.mark.parametrize("polarity", ["101", "010"])
def test_baseline_takes_the_edges_own_move_out_of_the_direction_rule(polarity):
    bench = edge_bench(polarity=polarity, stored=1 if polarity == "101" else 0)
    waves, baseline = feedthrough(bench)
    with pytest.raises(strike.IntegrityError, match="moves toward the rail"):
        strike.judge(*waves, bench=bench, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS)
    verdict = strike.judge(*waves, bench=bench, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS, baseline=baseline)
    assert not verdict.upset

    # a pulse that really pushes the wrong way is still caught with the baseline taken out
    waves, baseline = feedthrough(bench, wrong_way=0.01)
    with pytest.raises(strike.IntegrityError, match="moves toward the rail"):
        strike.judge(*waves, bench=bench, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS, baseline=baseline)


def test_state_is_read_before_the_edge(monkeypatch):
    # the node off its level at the strike, after the edge, but at it at the lead: the state holds
    bench = edge_bench(20.0)
    t, out, hit, partner, current = run(bench)
    hit = np.where(t > 100e-12, np.where(t < bench.strike_ps * 1e-12, hit - 0.2 * VDD, hit), hit)
    strike.judge(t, out, hit, partner, current, bench=bench, amplitude_a=0.0, tau_fall_ps=TAU_FALL_PS)
    # off its level at the lead: stopped
    with pytest.raises(strike.IntegrityError, match="before the strike"):
        strike.judge(t, out, hit - 0.2 * VDD, partner, current, bench=bench, amplitude_a=0.0,
                     tau_fall_ps=TAU_FALL_PS)


def test_a_state_that_flips_without_a_strike_stops(tmp_path, monkeypatch):
    bench = edge_bench()
    striker = strike.Striker(bench, "edge", tmp_path)
    t, out, hit, partner, current = run(bench, node_flips=True)
    clock = np.where(t < bench.edge_ps * 1e-12, 0.0, VDD)
    plot = {"time": t, "v(out)": out, "v(hit)": hit, "v(part)": partner, "i(vsense)": 0 * current, "v(clk)": clock}
    monkeypatch.setattr(striker, "simulate", lambda *args, **keywords: plot)
    with pytest.raises(strike.IntegrityError, match="the state flips without a strike"):
        striker.baseline(TAU_FALL_PS)


def test_snapshot_of_a_window_state_keeps_the_data_input(tmp_path):
    kept = strike.HeldState(DFFH, CORNER, LOAD_FF, 1, 0, strike.STEP_PS, (), False)
    turned = strike.HeldState(DFFH, CORNER, LOAD_FF, 1, 0)
    clock, data, _, _ = kept.events()
    assert all(level == 1 for _, level in data) and kept.data == 1 and turned.data == 0
    assert kept.name == turned.name + "_kept"
    assert kept.events()[0] == turned.events()[0] and kept.events()[2:] == turned.events()[2:]



@pytest.mark.parametrize("edge_at, crossings, message", [
    (300.0, 1, None), (300.4, 1, None), (300.6, 1, "not one at 300 ps"), (300.0, 2, "not one at 300 ps")],
    ids=["on_time", "just_inside", "just_past", "twice"])
def test_window_clock_must_cross_once_at_its_edge(edge_at, crossings, message):
    bench = edge_bench()
    t = np.linspace(0.0, 600e-12, 60001)
    clock = np.where(t < edge_at * 1e-12, 0.0, VDD)
    if crossings == 2:
        clock = np.where((t > 400e-12) & (t < 450e-12), 0.0, clock)
    if message is None:
        strike.clock_problem(t, clock, bench)
        return
    with pytest.raises(strike.IntegrityError, match=message):
        strike.clock_problem(t, clock, bench)


def test_held_clock_must_stay_at_its_level():
    held = bench()
    t = np.linspace(0.0, 600e-12, 601)
    strike.clock_problem(t, np.full_like(t, VDD * held.clock), held)
    with pytest.raises(strike.IntegrityError, match="the clock leaves its level"):
        strike.clock_problem(t, np.where(t > 300e-12, VDD * (1 - held.clock), VDD * held.clock), held)


@pytest.mark.parametrize("late_ps, passed", [(0.0, True), (0.9, True), (1.2, False)], ids=["on", "inside", "past"])
def test_pulse_must_start_at_the_strike(late_ps, passed):
    b = bench()
    t, out, hit, partner, current = run(b)
    current = np.interp(t - late_ps * 1e-12, t, current, left=0.0)
    if passed:
        strike.judge(t, out, hit, partner, current, bench=b, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS)
        return
    with pytest.raises(strike.IntegrityError, match="the pulse starts at"):
        strike.judge(t, out, hit, partner, current, bench=b, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS)
