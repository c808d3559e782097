"""Clock-gate trial rule"""

from pathlib import Path

import numpy as np
import pytest

from ocf import characterise, constraints, kit, liberty, pool
from ocf.gate import judge
from ocf.measure import MeasureError, crossing
from ocf.raw import read_raw
from ocf.specs import read_cells, read_corner_files

ROOT = Path(__file__).resolve().parents[1]
ICG = {c.name: c for c in read_cells(ROOT / "cells.toml")}["ICGx2_ASAP7_75t_R"]
TT = {c.name: c for c in read_corner_files([ROOT / "corners" / "reference.toml"])}["tt_0p70v_25c"]
VDD = 0.7
PS = 1e-12
CLOCK_RISE_PS = 100.0
CLOCK_FALL_PS = 400.0
RAMP_PS = 20.0
START_PS = 50.0
STOP_PS = 900.0
REFERENCE = (20.0, 25.0)
SLEW_PS = 20
SETUP_EARLY_PS = 2.0
HOLD_OFFSETS_PS = (0.5, 1.0, 2.0, 5.0, 10.0)


# synthetic waveforms

def bump(t_ps, middle, height):
    """A triangle of height, 10 ps either side of middle, its apex on a sample."""
    return np.interp(t_ps, [middle - 10, middle, middle + 10], [0.0, height, 0.0], left=0.0, right=0.0)


def pulse(rise_ps=REFERENCE[0], fall_ps=REFERENCE[1], high=VDD, dip=0.0, overshoot=0.0, falls=True):
    """CLK high from 100 to 400 ps (50% points), GCLK rising rise_ps after it and falling fall_ps after its fall.

    Both GCLK ramps have the slope of a 20 ps full swing, placed so that they cross VDD/2 at the given delays."""
    t_ps = np.arange(0.0, 1000.5, 0.5)
    clock = np.interp(t_ps, [0, CLOCK_RISE_PS - RAMP_PS / 2, CLOCK_RISE_PS + RAMP_PS / 2,
                             CLOCK_FALL_PS - RAMP_PS / 2, CLOCK_FALL_PS + RAMP_PS / 2, 1000],
                      [0, 0, VDD, VDD, 0, 0])

    # place the ramps by their VDD/2 crossings
    slope = VDD / RAMP_PS
    rise = CLOCK_RISE_PS + rise_ps
    fall = CLOCK_FALL_PS + fall_ps
    times = [0, rise - VDD / 2 / slope, rise + (high - VDD / 2) / slope]
    levels = [0, 0, high]
    if falls:
        times += [fall - (high - VDD / 2) / slope, fall + VDD / 2 / slope]
        levels += [high, 0]
    gclk = np.interp(t_ps, times + [1000], levels + [levels[-1]])

    # add the overshoot and the dip while high
    gclk = gclk + bump(t_ps, 150, overshoot * VDD) - bump(t_ps, 250, dip * VDD)
    return t_ps * PS, clock, gclk


def disabled(peak):
    """CLK as in pulse, GCLK low but for a bump of peak, a fraction of VDD, at 120 ps."""
    t, clock, _ = pulse()
    return t, clock, bump(t / PS, 120, peak * VDD)


def verdict(t, clock, gclk, enabled=True, reference=None):
    return judge(t, clock, gclk, vdd=VDD, clock_pct=50, out_pct=50, start=START_PS * PS, stop=STOP_PS * PS,
                 enabled=enabled, reference=reference)


def crossed(t, v, rising):
    """First VDD/2 crossing of v in one direction, by straight lines between samples, in ps."""
    above = v >= VDD / 2
    k = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return (t[k] + (VDD / 2 - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])) / PS


def test_delays_are_timed_from_their_own_clock_edges():
    t, clock, gclk = pulse(20.0, 25.0)
    rise = crossed(t, gclk, True) - crossed(t, clock, True)
    fall = crossed(t, gclk, False) - crossed(t, clock, False)
    found = verdict(t, clock, gclk)
    print(f"built rise {rise:.3f} ps, fall {fall:.3f} ps; judged {found}")
    assert rise == pytest.approx(20.0) and fall == pytest.approx(25.0)
    assert found.passed
    assert found.rise_ps == pytest.approx(rise, abs=0.01)
    assert found.fall_ps == pytest.approx(fall, abs=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_inside_and_past_its_own_reference(edge, sign):
    index = ("rise", "fall").index(edge)

    def delays(fraction):
        built = list(REFERENCE)
        built[index] = REFERENCE[index] * (1 + sign * fraction)
        return built

    inside = verdict(*pulse(*delays(0.099)), reference=REFERENCE)
    past = verdict(*pulse(*delays(0.101)), reference=REFERENCE)
    print(f"{edge} {sign:+d}: inside {inside}, past {past}")
    assert inside.passed
    assert (inside.rise_ps, inside.fall_ps) == pytest.approx(delays(0.099), abs=0.01)
    assert not past.passed
    assert (past.rise_ps, past.fall_ps) == pytest.approx(delays(0.101), abs=0.01)
    assert past.reason.startswith(f"GCLK {edge} ") and f"{sign * 10.1:+.1f}%" in past.reason


@pytest.mark.parametrize("peak, passes", [(0.099, True), (0.101, False)])
def test_disabled_peak_just_inside_and_past(peak, passes):
    found = verdict(*disabled(peak), enabled=False)
    print(f"disabled peak {100 * peak:.1f}% of VDD: {found}")
    assert found.passed == passes
    if not passes:
        assert "leaves its low level by 10.1% of VDD" in found.reason


@pytest.mark.parametrize("dip, passes", [(0.099, True), (0.101, False)])
def test_dip_while_high_just_inside_and_past(dip, passes):
    found = verdict(*pulse(dip=dip), reference=REFERENCE)
    print(f"dip {100 * dip:.1f}% of VDD: {found}")
    assert found.passed == passes
    if not passes:
        assert "dips 10.1% of VDD while high" in found.reason


def test_overshoot_above_vdd_does_not_count_toward_the_dip():
    found = verdict(*pulse(overshoot=0.05, dip=0.099), reference=REFERENCE)
    past = verdict(*pulse(overshoot=0.05, dip=0.101), reference=REFERENCE)
    print(f"5% overshoot, then a dip 9.9% below VDD: {found}; 10.1% below: {past}")
    assert found.passed
    assert not past.passed and "dips 10.1% of VDD" in past.reason


def test_gclk_that_never_rises_fails():
    t, clock, _ = pulse()
    found = verdict(t, clock, np.zeros_like(t), reference=REFERENCE)
    print(found)
    assert not found.passed and found.reason == "GCLK never rises"


def test_gclk_that_never_falls_fails():
    t, clock, gclk = pulse(falls=False)
    found = verdict(t, clock, gclk, reference=REFERENCE)
    print(found)
    assert not found.passed and found.reason == "GCLK never falls"
    assert found.rise_ps == pytest.approx(crossed(t, gclk, True) - crossed(t, clock, True), abs=0.01)


@pytest.mark.parametrize("high, passes", [(0.901, True), (0.899, False)])
def test_high_level_when_clock_starts_to_fall(high, passes):
    found = verdict(*pulse(high=high * VDD), reference=REFERENCE)
    print(f"GCLK held at {100 * high:.1f}% of VDD: {found}")
    assert found.passed == passes
    if not passes:
        assert "below its high level" in found.reason


def garbled(kind):
    t, clock, gclk = pulse()
    if kind == "NaN in GCLK":
        gclk[np.searchsorted(t / PS, 300)] = np.nan
    elif kind == "NaN in CLK":
        clock[np.searchsorted(t / PS, 300)] = np.nan
    else:
        clock = np.zeros_like(t)
    return t, clock, gclk


@pytest.mark.parametrize("enabled", [True, False])
@pytest.mark.parametrize("kind", ["NaN in GCLK", "NaN in CLK", "no clock rise"])
def test_garbled_trial_raises(kind, enabled):
    print(f"{kind}, {'enabled' if enabled else 'disabled'}")
    with pytest.raises(MeasureError):
        verdict(*garbled(kind), enabled=enabled, reference=REFERENCE if enabled else None)


# trials of the falling ENA edge in ngspice

@pytest.fixture(scope="module")
def kit_inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icg")
    thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library(TT.process)))
    return folder, thresholds, characterise.write_netlist(ICG, folder / "netlists")


def bench_with_reference(kit_inputs, check):
    """A staged bench of one check of the falling ENA edge, its reference already run."""
    folder, thresholds, netlist = kit_inputs
    table = constraints.Table(check, "fall", "ENA")
    bench = constraints.Bench(ICG, TT, thresholds, SLEW_PS, SLEW_PS, table.captured, table.pin)
    deck = constraints.row_deck(ICG, TT, netlist, thresholds, table, SLEW_PS, (SLEW_PS,))
    run_dir = folder / check
    pool._stage(run_dir, deck, kit.osdi_path().resolve())
    trials = constraints.Trials(bench, bench.template(f"pytest: {check} of the falling ENA edge"), run_dir,
                                thresholds)
    print(f"{ICG.name} at {TT.name}: {check} reference of the falling ENA edge, slews {SLEW_PS} ps")
    constraints._reference(trials)
    return bench, trials, figures(trials, bench.times(bench.generous_ps()))


def figures(trials, times):
    """GCLK's peak in the trial window, and its deepest drop below its running high level (capped at VDD)
    from its VDD/2 rise until CLK leaves 90%, with the voltage at the bottom of that drop."""
    plot, = read_raw(trials.run_dir / "constraint.raw")
    t, clock, gclk = plot["time"], plot["v(clk)"], plot["v(out)"]
    start, stop = times["quiet"] * PS, times["stop"] * PS
    window = (t >= start) & (t <= stop)
    found = {"peak": float(gclk[window].max()), "dip": None, "floor": None}
    clock_rise = crossing(t, clock, VDD / 2, "rise", after=start, before=stop)
    clock_leaves = crossing(t, clock, 0.9 * VDD, "fall", after=clock_rise, before=stop)
    high = gclk[(t >= clock_rise) & (t <= clock_leaves)]
    risen = np.flatnonzero(high >= VDD / 2)
    if len(risen):
        after = high[risen[0]:]
        drop = np.minimum(np.maximum.accumulate(after), VDD) - after
        deepest = int(np.argmax(drop))
        found["dip"], found["floor"] = float(drop[deepest]), float(after[deepest])
    return found


def described(found):
    if found["dip"] is None:
        return "GCLK never high"
    return f"GCLK dips {100 * found['dip'] / VDD:.2f}% of VDD while high, to {found['floor']:.4f} V"


@pytest.fixture(scope="module")
def setup_bench(kit_inputs):
    return bench_with_reference(kit_inputs, "setup")


@pytest.fixture(scope="module")
def hold_bench(kit_inputs):
    return bench_with_reference(kit_inputs, "hold")


def test_both_benches_pass_with_generous_timing(setup_bench, hold_bench):
    _, setup, setup_figures = setup_bench
    _, hold, hold_figures = hold_bench
    print(f"setup reference: GCLK peak {setup_figures['peak']:.4f} V")
    print(f"hold reference: GCLK rise and fall {hold.reference_ps} ps, {described(hold_figures)}")
    assert setup.reference_ps is None and setup_figures["peak"] < 0.1 * VDD
    assert hold.reference_ps is not None and all(delay > 0 for delay in hold.reference_ps)
    assert hold_figures["dip"] is not None and hold_figures["dip"] < 0.1 * VDD


def test_enable_falling_just_before_the_clock_fails_by_the_low_level(setup_bench):
    bench, trials, _ = setup_bench
    found = trials.run(SETUP_EARLY_PS, None, trials.reference_ps)
    peak = figures(trials, bench.times(SETUP_EARLY_PS))["peak"]
    print(f"setup {SETUP_EARLY_PS:g} ps: GCLK peak {peak:.4f} V, {found}")
    assert not found.passed and "leaves its low level" in found.reason
    assert peak > 0.1 * VDD


@pytest.mark.xfail(strict=True, reason=(
    "Listed miss, the issue's second ngspice trial is not met: no GCLK dip fails a trial in this kit's ICGx2. "
    "ICGx2 at tt_0p70v_25c, slews 20 ps: hold trials of the falling ENA edge at 0.5 to 10 ps all pass, "
    "GCLK dips at most 0.3% of VDD while high (to 0.698 V), as in the reference run. No dip failed any hold "
    "trial of the falling ENA edge at tt_0p70v_25c over all 16 pairs of data and clock slew (5 to 320 ps, "
    "offsets -200 to +100 ps), of SE there at two pairs, or of ENA at the four product corners at 20 ps. The "
    "deepest was 0.5% of VDD (ENA, data slew 320 ps, clock slew 5 ps, -50 ps), at CLK's 90% fall. clkn falls "
    "before GCLK rises, so an enable edge that pulls the latch node down only delays GCLK's rise or stops "
    "the pulse"), raises=AssertionError)
def test_enable_falling_just_after_the_clock_fails_by_the_dip(hold_bench):
    bench, trials, _ = hold_bench
    reasons = []
    for late in HOLD_OFFSETS_PS:
        early = bench.hold_early_ps(late)
        found = trials.run(early, late, trials.reference_ps)
        print(f"hold {late:g} ps: {described(figures(trials, bench.times(early, late)))}, {found}")
        reasons.append(found.reason)
    assert any("dips" in reason for reason in reasons), reasons


@pytest.mark.parametrize("peak, sag, passes", [(0.95, 0.049, True), (0.95, 0.051, False), (0.91, 0.09, False)])
def test_gclk_within_its_high_level_stays_there(peak, sag, passes):
    # GCLK levels off at peak (a fraction of VDD), sags by sag of VDD at 250 ps, and ends at VDD before CLK falls
    t, clock, gclk = pulse()
    t_ps = t / PS
    shaped = np.where((t_ps > 125) & (t_ps < 330), peak * VDD, gclk) - bump(t_ps, 250, sag * VDD)
    found = verdict(t, clock, shaped)
    low = shaped[(t_ps > 200) & (t_ps < 300)].min() / VDD
    print(f"peak {peak:g}, lowest {low:.3f} of VDD: {found}")
    assert found.passed == passes
    if not passes:
        assert "below VDD while high" in found.reason


def test_fall_thresholds_time_the_falling_edges():
    t, clock, gclk = pulse(20.0, 25.0)
    even = judge(t, clock, gclk, vdd=VDD, clock_pct=50, out_pct=50, start=START_PS * PS, stop=STOP_PS * PS,
                 enabled=True)
    # a 40% fall threshold on GCLK alone crosses 0.1 VDD / slope = 2 ps later on its 20 ps ramp
    later = judge(t, clock, gclk, vdd=VDD, clock_pct=50, out_pct=50, start=START_PS * PS, stop=STOP_PS * PS,
                  enabled=True, out_fall_pct=40)
    print(even, later)
    assert later.fall_ps == pytest.approx(even.fall_ps + 2.0, abs=0.01)
    assert later.rise_ps == pytest.approx(even.rise_ps, abs=1e-9)
