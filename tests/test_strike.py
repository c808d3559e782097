"""Strike bench and upset rule tests"""

from pathlib import Path

import numpy as np
import pytest

from ocf import kit, pool, qcrit, specs, strike
from ocf.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "strike"
CELLS = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}
DFFH = CELLS["DFFHQNx1_ASAP7_75t_R"]
DFFL = CELLS["DFFLQNx2_ASAP7_75t_R"]
CORNER = specs.Corner("tt_0p70v_25c", "tt", 0.70, 25.0, True)
VDD = CORNER.vdd
SITE = kit.StrikeSite("MH", "101", "MH", "MM0", 2, ("MM0",), "MH")
AMPLITUDE_A = 40e-6
TAU_RISE_PS = 2.0
TAU_FALL_PS = 10.0


def bench(polarity="101", stored=1, cell=DFFH, node="MH", corner=CORNER):
    return strike.Bench(cell, corner, node, polarity, SITE, "nokit.sp", stored, TAU_RISE_PS)


def pulse(t, start, amplitude=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS):
    age = np.clip(t - start, 0.0, None)
    shape = np.exp(-age / (tau_fall_ps * 1e-12)) - np.exp(-age / (TAU_RISE_PS * 1e-12))
    return np.where(t > start, amplitude * shape, 0.0)


def run(bench, *, node_offset=0.0, out_offset=0.0, wrong_way=0.0, depth=0.3, node_flips=False, out_flips=False,
        charge_scale=1.0):
    """Waveforms of one strike on a 10 fs grid after the strike: the node and output off their levels by a
    fraction of VDD toward mid-rail, a first move the wrong way, a dip of depth, and the state at the end."""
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

    # the output: off its level by out_offset, then flipped or not
    expected = VDD * bench.expected_output(bench.stored)
    toward = 1 if expected == 0 else -1
    level = expected + toward * out_offset * VDD
    out = np.interp(t, [0.0, start + 30 * ps, start + 60 * ps], [level, level, VDD - expected if out_flips else level])
    return t, out, hit, charge_scale * pulse(t, start)


def judge(bench, amplitude_a=AMPLITUDE_A, **shape):
    return strike.judge(*run(bench, **shape), bench=bench, amplitude_a=amplitude_a, tau_fall_ps=TAU_FALL_PS)


def stopped(bench, message, **shape):
    """The IntegrityError of a strike, checked to name the cell, corner, node and polarity."""
    with pytest.raises(strike.IntegrityError, match=message) as err:
        judge(bench, **shape)
    text = str(err.value)
    print(text)
    for part in (bench.cell.name, bench.corner.name, f"node {bench.node}", f"polarity {bench.polarity}"):
        assert part in text
    return text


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


def test_upset_when_output_and_node_have_flipped():
    assert judge(bench("101"), node_flips=True, out_flips=True, depth=0.6).upset
    assert judge(bench("010", stored=0), node_flips=True, out_flips=True, depth=0.6).upset
    assert not judge(bench("010", stored=0)).upset


@pytest.mark.parametrize("node_flips, out_flips", [(True, False), (False, True)])
def test_output_and_node_that_disagree_fail(node_flips, out_flips):
    # the node may still be on its way, so the striker runs such a strike again with a longer recovery
    with pytest.raises(strike.Unsettled, match="at the end of the run the output has") as err:
        judge(bench(), node_flips=node_flips, out_flips=out_flips, depth=0.6)
    print(err.value)
    assert bench().where() in str(err.value)



@pytest.mark.parametrize("node_flips, out_flips", [(True, False), (False, True)])
def test_disagreement_message_says_what_flipped(node_flips, out_flips):
    with pytest.raises(MeasureError) as err:
        judge(bench(), node_flips=node_flips, out_flips=out_flips, depth=0.6)
    node = "the node has flipped" if node_flips else "the node has not flipped"
    output = "the output has flipped" if out_flips else "the output has not flipped"
    assert node in str(err.value) and output in str(err.value)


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


# the write and hold sequence

def levels(text):
    numbers = [float(x) for x in text.split()]
    return [(t * 1e12, v / VDD) for t, v in zip(numbers[::2], numbers[1::2])]


@pytest.mark.parametrize("cell, node, holding", [(DFFH, "MH", 1), (DFFH, "SH", 0), (DFFL, "MH", 0), (DFFL, "SH", 1)],
                         ids=["rising_master", "rising_slave", "falling_master", "falling_slave"])
@pytest.mark.parametrize("stored", [0, 1])
def test_clock_ends_holding_and_data_turns_over(cell, node, holding, stored):
    struck = bench(cell=cell, node=node, stored=stored)
    clock, data = (levels(text) for text in struck.waveforms())
    assert clock[0][1] == int(cell.active_edge == "fall") and clock[-1][1] == holding
    assert data[0][1] == stored and data[-1][1] == 1 - stored

    # the data input turns over once the latch holds, and settles before the strike
    turn = max(t for t, level in data if level == stored)
    assert turn >= clock[-1][0] and data[-1][0] < struck.strike_ps
    assert all(b[0] > a[0] for a, b in zip(clock, clock[1:])) and all(b[0] > a[0] for a, b in zip(data, data[1:]))
    print(f"{cell.name} {node} storing {stored}: clock {clock}, data {data}")


# hand calculation: a bare 1 fF capacitor upsets at C VDD / 2

CAPACITOR_F = 1e-15
CAPACITOR = specs.Cell("nokit_CAP", "flip-flop", "CLK", "rise", "D", "QN", False, 1, storage=(("X", "master"),))


@pytest.fixture
def capacitor_ports(monkeypatch):
    kit_ports = kit.cell_ports
    monkeypatch.setattr(kit, "cell_ports", lambda name, netlist=None: ["VSS", "VDD", "CLK", "D", "QN"]
                        if name == CAPACITOR.name else kit_ports(name, netlist))


@pytest.mark.parametrize("vdd", [0.7, 0.5])
@pytest.mark.parametrize("tau_fall_ps", [10.0, 60.0])
def test_bare_capacitor_upsets_at_half_its_charge(tmp_path, capacitor_ports, vdd, tau_fall_ps):
    corner = specs.Corner(f"tt_{vdd:.2f}v_25c".replace(".", "p"), "tt", vdd, 25.0)
    site = kit.StrikeSite("X", "101", "X", "c1", 0, (), "X")
    struck = strike.Bench(CAPACITOR, corner, "X", "101", site, str(CASES / "nokit_cap.sp"), 1, TAU_RISE_PS)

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


# a cell still resolving at the end of the run

def ending_at(bench, fraction):
    """A strike whose output ends fraction of VDD short of the rail it holds, the node staying put."""
    t, out, hit, current = run(bench)
    out = out.copy()
    expected = VDD * bench.expected_output(bench.stored)
    out[-1] = expected + (fraction * VDD if expected == 0 else -fraction * VDD)
    return t, out, hit, current


@pytest.mark.parametrize("fraction, settled", [(0.099, True), (0.101, False)])
def test_output_off_a_rail_at_the_end_is_unsettled(fraction, settled):
    struck = bench()
    waveforms = ending_at(struck, fraction)
    if settled:
        assert not strike.judge(*waveforms, bench=struck, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS).upset
    else:
        with pytest.raises(strike.Unsettled, match="not yet at a rail"):
            strike.judge(*waveforms, bench=struck, amplitude_a=AMPLITUDE_A, tau_fall_ps=TAU_FALL_PS)


class Resolving(strike.Striker):
    """A striker whose runs end unsettled until the recovery reaches a given number of settle windows."""

    def __init__(self, struck, resolved_at):
        super().__init__(struck, "test", ".")
        self.resolved_at = resolved_at
        self.recoveries = []

    def simulate(self, amplitude_a, tau_fall_ps, step_ps=strike.STEP_PS, text=None, recovery=1):
        self.recoveries.append(recovery)
        t, out, hit, current = ending_at(self.bench, 0.0 if recovery >= self.resolved_at else 0.3)
        return {"time": t, "v(out)": out, "v(hit)": hit, "i(vsense)": current}


@pytest.mark.parametrize("resolved_at, recoveries", [(1, [1]), (4, [1, 4]), (16, [1, 4, 16])])
def test_unsettled_strike_runs_again_with_a_longer_recovery(resolved_at, recoveries):
    striker = Resolving(bench(), resolved_at)
    assert not striker.run(AMPLITUDE_A, TAU_FALL_PS).upset
    assert striker.recoveries == recoveries


def test_strike_unsettled_after_every_extension_fails():
    striker = Resolving(bench(), 64)
    with pytest.raises(strike.Unsettled, match="after 16 settle windows of recovery"):
        striker.run(AMPLITUDE_A, TAU_FALL_PS)
    assert striker.recoveries == [1, 4, 16]


def test_recovery_lengthens_the_run_by_settle_windows():
    struck = bench()
    assert struck.stop_ps(TAU_FALL_PS, 4) - struck.stop_ps(TAU_FALL_PS) == pytest.approx(3 * struck.settle)
