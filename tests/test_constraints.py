"""Push-out rule and constraint tables"""

import re
from pathlib import Path

import numpy as np
import pytest

from ocf import between, characterise, constraints, deck, kit, liberty, pool, qa, specs, timing
from ocf.constraints import Table, judge

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
PS = 1e-12


def waveform(delay_ps, out_edge="fall", dip=0.0, final=None):
    """Clock rising at 100 ps, output crossing 50% delay_ps later, an optional dip after it settles."""
    t = np.arange(0, 600.5, 0.5) * PS
    clock = np.clip((t / PS - 90) / 20, 0, 1) * VDD
    start, end = 100 + delay_ps - 10, 100 + delay_ps + 10
    rising = np.clip((t / PS - start) / (end - start), 0, 1) * VDD
    if dip:
        rising = rising - dip * VDD * np.exp(-((t / PS - 400) / 10) ** 2)
    if final is not None:
        rising = np.where(t / PS > 500, final, rising)
    out = rising if out_edge == "rise" else VDD - rising
    return t, clock, out


def verdict(t, clock, out, reference_ps, out_edge="fall", hold=False):
    return judge(t, clock, out, vdd=VDD, clock_edge="rise", out_edge=out_edge, clock_pct=50, out_pct=50,
                 start=0.0, stop=590 * PS, reference_ps=reference_ps, hold=hold)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_push_out_just_inside_and_past(out_edge):
    reference = 50.0
    inside = verdict(*waveform(reference * 1.099, out_edge), reference, out_edge)
    past = verdict(*waveform(reference * 1.101, out_edge), reference, out_edge)
    print(out_edge, inside, past)
    assert inside.passed and inside.delay_ps == pytest.approx(54.95, abs=0.01)
    assert not past.passed and "10.1%" in past.reason


def test_delay_is_measured_from_the_clock_edge():
    passed = verdict(*waveform(40.0), None)
    assert passed.passed and passed.delay_ps == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_hold_glitch_just_inside_and_past(out_edge):
    inside = verdict(*waveform(40.0, out_edge, dip=0.099), 40.0, out_edge, hold=True)
    past = verdict(*waveform(40.0, out_edge, dip=0.101), 40.0, out_edge, hold=True)
    print(out_edge, inside, past)
    assert inside.passed
    assert not past.passed and "10.1% of VDD" in past.reason


def test_glitch_counts_only_for_hold():
    assert verdict(*waveform(40.0, dip=0.3), 40.0, hold=False).passed


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_final_level_just_inside_and_past(offset, passes):
    t, clock, out = waveform(40.0, "rise", final=(1 - offset) * VDD)
    assert verdict(t, clock, out, 40.0, "rise").passed == passes


def test_wrong_final_value_fails():
    t, clock, out = waveform(40.0, "fall", final=0.5 * VDD)
    failed = verdict(t, clock, out, 40.0)
    assert not failed.passed and "ends at" in failed.reason


def test_no_capture_fails():
    t = np.arange(0, 600.5, 0.5) * PS
    clock = np.clip((t / PS - 90) / 20, 0, 1) * VDD
    out = np.full_like(t, VDD)
    assert not verdict(t, clock, out, 40.0).passed


def test_captured_levels_of_the_four_tables():
    captured = {(t.check, t.edge): t.captured for t in constraints.TABLES}
    assert captured == {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}


def Cell(active_edge, kind="flip-flop", constrained=()):
    return specs.Cell("DFFX", kind, "CLK", active_edge, "D", "QN", kind == "flip-flop", 1, constrained)


def test_labels_follow_the_active_edge():
    assert Table("setup", "rise").label(Cell("rise")) == "D_setup_rising_rise_constraint"
    assert Table("hold", "fall").label(Cell("fall")) == "D_hold_falling_fall_constraint"
    assert constraints.output_edge(Cell("rise"), 1) == "fall"
    assert constraints.output_edge(Cell("rise"), 0) == "rise"


def test_latch_tables_follow_the_closing_edge():
    assert Table("setup", "rise").label(Cell("rise", "latch")) == "D_setup_falling_rise_constraint"
    assert Table("hold", "fall").label(Cell("fall", "latch")) == "D_hold_rising_fall_constraint"
    assert constraints.output_edge(Cell("rise", "latch"), 1) == "rise"


def test_every_constrained_pin_has_four_tables_and_its_own_deck_names():
    gate = Cell("rise", "clock-gate", (specs.Constrained("ENA", (("SE", 0),)), specs.Constrained("SE", (("ENA", 0),))))
    labels = [table.label(gate) for table in constraints.tables(gate)]
    print(labels)
    assert labels[:4] == ["ENA_setup_rising_rise_constraint", "ENA_setup_rising_fall_constraint",
                          "ENA_hold_rising_rise_constraint", "ENA_hold_rising_fall_constraint"]
    assert labels[4] == "SE_setup_rising_rise_constraint" and len(labels) == 8
    assert constraints.tables(gate)[4].deck_label(gate) == "SE_setup_rise"
    assert constraints.tables(Cell("rise"))[0].deck_label(Cell("rise")) == "setup_rise"


def test_overlap_rule_just_past_zero():
    slews = (5, 20)
    setup = [[10.0, 5.0], [0.0, -3.0]]
    inside = [[-10.0, -5.0], [0.0, 3.0]]
    past = [[-10.0, -5.0], [0.0, 2.999]]
    assert qa.overlap_faults(setup, inside, slews, slews) == []
    found = qa.overlap_faults(setup, past, slews, slews)
    assert len(found) == 1 and "data slew 20 ps, clock slew 20 ps" in found[0]
    assert qa.overlap_faults([[float("nan")]], [[1.0]], (5,), (5,))


def test_capture_that_turns_back_is_timed_at_its_last_crossing():
    t, clock, out = waveform(50.8, "fall")
    late = (t / PS > 160) & (t / PS < 300)
    out = np.where(late, 0.62 * VDD, out)
    out = np.where(t / PS >= 300, np.clip(0.62 * VDD - (t / PS - 300) / 20 * 0.62 * VDD, 0, None), out)
    found = verdict(t, clock, out, 50.0)
    print(found)
    assert not found.passed and found.delay_ps > 190


class Corner:
    name, process, vdd, temp = "tt_0p70v_25c", "tt", 0.70, 25.0


def test_hold_early_edge_keeps_a_settle_window_before_the_late_one():
    bench = constraints.Bench(Cell("rise"), Corner(), None, 320, 5, 0)
    generous = bench.generous_ps()
    assert bench.hold_early_ps(300.0) == generous
    for late in (300.0, 0.0, -20.0, -400.0):
        early = bench.hold_early_ps(late)
        gap = (late - 400 / 2) - (-early + 400 / 2)
        print(late, early, gap)
        assert early >= generous and gap >= bench.settle - 1e-9


def test_failed_trial_is_an_error_of_its_point_only(monkeypatch, tmp_path):
    class Thresholds:
        input_rise = input_fall = output_rise = output_fall = 50.0

    calls = []

    def run(self, early, late=None, reference_ps=None, text=None):
        calls.append(self.bench.data_slew_ps)
        if self.bench.data_slew_ps == 20:
            raise constraints.MeasureError("trial at 3/None ps: ngspice reported 'Error: timestep too small'")
        self.runs += 1
        self.cpu_s += 0.5
        if reference_ps is None:
            return constraints.Verdict(True, 50.0, "")
        return constraints.Verdict(early >= 4.2, 50.0, "")

    monkeypatch.setattr(constraints.Trials, "run", run)
    benches = tuple(constraints.Bench(Cell("rise"), Corner(), Thresholds(), s, 20, 1) for s in (5, 20, 80))
    monkeypatch.setattr(constraints.Bench, "template", lambda self, plan: "* deck")
    values = constraints.measure_row(tmp_path, type("Deck", (), {"text": "* deck"}), benches=benches, table=Table("setup", "rise"),
                                     plan="p", start=0.0)
    statuses = [p["status"] for p in values["points"]]
    print(values)
    assert statuses == ["found", "error", "found"]
    assert "timestep too small" in values["points"][1]["reason"]
    assert values["points"][2]["value_ps"] == pytest.approx(values["points"][0]["value_ps"])
    assert values["runs"] == values["points"][0]["runs"] + values["points"][2]["runs"]
    assert values["cpu_s"] == pytest.approx(0.5 * values["runs"])


def test_a_trial_stopped_by_a_signal_fails_the_row_instead_of_its_point(monkeypatch, tmp_path):
    class Thresholds:
        input_rise = input_fall = output_rise = output_fall = 50.0

    monkeypatch.setattr(constraints.pool, "_simulate", lambda run_dir: (-15, 0.1, 0.0))
    monkeypatch.setattr(constraints.Bench, "template", lambda self, plan: "* deck <<EARLY>> <<LATE>> <<STOP>>")
    bench = constraints.Bench(Cell("rise"), Corner(), Thresholds(), 20, 20, 1)
    trials = constraints.Trials(bench, bench.template("p"), tmp_path, Thresholds())
    with pytest.raises(constraints.Stopped, match="signal 15"):
        trials.run(30.0)
    assert not issubclass(constraints.Stopped, constraints.MeasureError)


def test_a_trial_stopped_at_the_time_point_limit_fails_the_row(monkeypatch, tmp_path):
    class Thresholds:
        input_rise = input_fall = output_rise = output_fall = 50.0

    def stopped(run_dir):
        (run_dir / "ngspice.out").write_text("1 : condition met: stop  after 20000\ndoAnalyses: pause requested\n"
                                             "tran simulation interrupted\n")
        return 0, 0.1, 0.0

    monkeypatch.setattr(constraints.pool, "_simulate", stopped)
    monkeypatch.setattr(constraints.Bench, "template", lambda self, plan: "* deck <<EARLY>> <<LATE>> <<STOP>>")
    bench = constraints.Bench(Cell("rise"), Corner(), Thresholds(), 20, 20, 1)
    trials = constraints.Trials(bench, bench.template("p"), tmp_path, Thresholds())
    with pytest.raises(constraints.Stopped, match="limit of 20000 accepted time points"):
        trials.run(30.0)


TOO_SMALL = ("doAnalyses: TRAN:  Timestep too small; time = 1.95451e-09, timestep = 2.5e-23: trouble with node "
             "\"x1.n_m0_g\"\n\ntran simulation(s) aborted\n")
SINGULAR = "doAnalyses: TRAN:  Singular matrix\n\ntran simulation(s) aborted\n"


def scripted_trials(monkeypatch, tmp_path, outputs):
    """Trials whose ngspice runs print the outputs given in turn, with every run that finishes judged a pass;
    the texts of the runs are kept."""
    class Thresholds:
        input_rise = input_fall = output_rise = output_fall = 50.0

    texts = []

    def simulate(run_dir):
        texts.append((run_dir / "deck.sp").read_text())
        (run_dir / "ngspice.out").write_text(outputs[len(texts) - 1])
        return 0, 0.25, 0.0

    monkeypatch.setattr(constraints.pool, "_simulate", simulate)
    monkeypatch.setattr(constraints, "read_raw", lambda path: [{"time": None, "v(clk)": None, "v(out)": None}])
    monkeypatch.setattr(constraints, "judge", lambda *args, **kwargs: constraints.Verdict(True, 42.0, ""))
    bench = constraints.Bench(Cell("rise"), Corner(), Thresholds(), 20, 20, 1)
    template = "* trial\n.options chgtol=1e-18 trtol=1\n* <<EARLY>> <<LATE>> <<STOP>>\n"
    return constraints.Trials(bench, template, tmp_path, Thresholds()), texts


def test_a_trial_stopped_with_its_time_step_too_small_runs_again_with_gear(monkeypatch, tmp_path):
    trials, texts = scripted_trials(monkeypatch, tmp_path, [TOO_SMALL, "No. of Data Rows : 663\n"])
    found = trials.run(30.0)
    print(texts[1])
    assert found.passed and found.delay_ps == 42.0
    assert len(texts) == 2 and (trials.runs, trials.retries, trials.cpu_s) == (1, 1, 0.5)
    assert "method" not in texts[0]
    # the same trial, with Gear's integration set after the title and nothing else changed
    title, comment, options, rest = texts[1].split("\n", 3)
    assert (title, options) == ("* trial", ".options method=gear") and comment.startswith("* run again")
    assert "\n".join((title, rest)) == texts[0]


def test_a_trial_stopped_again_under_gear_is_an_error_of_its_point(monkeypatch, tmp_path):
    trials, texts = scripted_trials(monkeypatch, tmp_path, [TOO_SMALL, TOO_SMALL, "unused"])
    with pytest.raises(constraints.MeasureError, match="Timestep too small.*run again with method=gear"):
        trials.run(30.0)
    assert len(texts) == 2 and trials.retries == 1


def test_a_trial_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    trials, texts = scripted_trials(monkeypatch, tmp_path, [SINGULAR, "unused"])
    with pytest.raises(constraints.MeasureError, match="Singular matrix") as error:
        trials.run(30.0)
    assert len(texts) == 1 and trials.retries == 0 and "method=gear" not in str(error.value)


def test_a_trial_stopped_with_another_failure_beside_its_time_step_is_not_run_again(monkeypatch, tmp_path):
    # the pool would fail such a first trial, so a later trial is not run again either
    trials, texts = scripted_trials(monkeypatch, tmp_path, ["Error: no such vector v(out)\n" + TOO_SMALL, "unused"])
    with pytest.raises(constraints.MeasureError, match="no such vector") as error:
        trials.run(30.0)
    assert len(texts) == 1 and trials.retries == 0 and "method=gear" not in str(error.value)


def test_a_trial_run_again_that_reaches_the_time_point_limit_fails_the_row(monkeypatch, tmp_path):
    stopped = "1 : condition met: stop  after 20000\ndoAnalyses: pause requested\ntran simulation interrupted\n"
    trials, texts = scripted_trials(monkeypatch, tmp_path, [TOO_SMALL, stopped])
    with pytest.raises(constraints.Stopped, match="limit of 20000 accepted time points, run again with method=gear"):
        trials.run(30.0)
    assert len(texts) == 2


def test_the_pools_own_run_stopped_with_its_time_step_too_small_runs_again(monkeypatch, tmp_path):
    # the pool lets through a first run that stopped with its time step too small, and no other failure
    assert constraints.pool._failure(TOO_SMALL.splitlines(), 0, constraints.RETRIED_ERRORS) is None
    assert constraints.pool._failure(TOO_SMALL.splitlines(), 0, ()) is not None
    assert constraints.pool._failure(SINGULAR.splitlines(), 0, constraints.RETRIED_ERRORS) is not None
    assert constraints.pool._failure(TOO_SMALL.splitlines(), 1, constraints.RETRIED_ERRORS) == "ngspice exited 1"

    trials, texts = scripted_trials(monkeypatch, tmp_path, ["No. of Data Rows : 663\n"])
    (tmp_path / "ngspice.out").write_text(TOO_SMALL)
    found = trials.run(30.0, text="* trial\n* the pool's deck\n")
    assert found.passed and trials.retries == 1 and trials.runs == 1
    assert texts == ["* trial\n* run again: ngspice stopped this trial with its time step too small under the "
                     "trapezoidal rule\n.options method=gear\n* the pool's deck\n"]


# the scan flop, whose SE is measured twice

SCAN, = [c for c in specs.read_cells(ROOT / "cells.toml") if c.name == "SDFHx1_ASAP7_75t_R"]
SE_POSITIVE = (("D", 0), ("SI", 1))
SE_NEGATIVE = (("D", 1), ("SI", 0))


SCAN_PREFIXES = ("D_SE0_SI0", "D_SE0_SI1", "SI_D0_SE1", "SI_D1_SE1", "SE_D0_SI1", "SE_D1_SI0")


def test_scan_flop_has_four_tables_per_entry_named_by_its_held_levels():
    found = constraints.tables(SCAN)
    labels = [table.label(SCAN) for table in found]
    print(labels)
    assert labels == [f"{prefix}_{check}_rising_{edge}_constraint" for prefix in SCAN_PREFIXES
                      for check in constraints.CHECKS for edge in constraints.EDGES]
    assert [table.deck_label(SCAN) for table in found][::4] == [f"{prefix}_setup_rise" for prefix in SCAN_PREFIXES]
    assert found[23].deck_label(SCAN) == "SE_D1_SI0_hold_fall"
    assert [table.held for table in found][::4] == [(("SE", 0), ("SI", 0)), (("SE", 0), ("SI", 1)),
                                                    (("D", 0), ("SE", 1)), (("D", 1), ("SE", 1)),
                                                    SE_POSITIVE, SE_NEGATIVE]
    assert [table.entry(SCAN) for table in found][::4] == list(SCAN.constrained)


@pytest.mark.parametrize("held, check, edge, stored, out_edge", [
    (SE_NEGATIVE, "setup", "rise", 0, "rise"),
    (SE_NEGATIVE, "hold", "rise", 1, "fall"),
    (SE_POSITIVE, "setup", "rise", 1, "fall"),
    (SE_POSITIVE, "hold", "rise", 0, "rise"),
], ids=["negative_setup", "negative_hold", "positive_setup", "positive_hold"])
def test_scan_enable_output_edge_follows_the_stored_state(held, check, edge, stored, out_edge):
    table = Table(check, edge, "SE", held)
    bench = constraints.Bench(SCAN, Corner(), None, 20, 20, table.captured, "SE", held)
    assert bench.entry == specs.Constrained("SE", held)
    assert bench.stored == stored
    assert constraints.output_edge(SCAN, bench.stored) == out_edge
    print(f"SE {check} {edge} with {dict(held)}: captures {table.captured}, stores {stored}, QN {out_edge}s")


@pytest.mark.parametrize("pin, held, ports", [
    ("D", (("SE", 0), ("SI", 0)), "vss vdd clk vss d vss out"),
    ("D", (("SE", 0), ("SI", 1)), "vss vdd clk vss d vdd out"),
    ("SI", (("D", 0), ("SE", 1)), "vss vdd clk vdd vss d out"),
    ("SI", (("D", 1), ("SE", 1)), "vss vdd clk vdd vdd d out"),
    ("SE", SE_POSITIVE, "vss vdd clk d vss vdd out"),
    ("SE", SE_NEGATIVE, "vss vdd clk d vdd vss out"),
], ids=SCAN_PREFIXES)
def test_scan_flop_deck_ties_the_held_pins_to_their_rails(pin, held, ports):
    # the kit orders the ports VSS VDD CLK SE D SI QN
    bench = constraints.Bench(SCAN, Corner(), None, 20, 20, 1, pin, held)
    text = bench.template("p")
    instance = re.search(r"^x1 .*$", text, re.M).group(0)
    print(instance)
    assert instance == f"x1 {ports} SDFHx1_ASAP7_75t_R"

    # the measured pin rises in a setup rise trial, whatever the output does
    assert re.search(r" d0=0 d1=0\.7\b", text), text


def test_the_scan_flops_stopped_trial_finishes_under_gear_as_under_a_tighter_trapezoidal_rule(tmp_path):
    # SE's setup of the falling edge with D high and SI low at ss_0p63v_m40c, data and clock slews 226.3 ps: the
    # trapezoidal trial at 107.596 ps stops with its time step too small, and the bisection gives 80 to 81 ps
    corner, = [c for c in specs.read_corner_files([ROOT / "corners/reference.toml", ROOT / "corners/default.toml"])
               if c.name == "ss_0p63v_m40c"]
    thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library(corner.process)))
    table = Table("setup", "fall", "SE", SE_NEGATIVE)
    bench = constraints.Bench(SCAN, corner, thresholds, 226.3, 226.3, table.captured, "SE", SE_NEGATIVE)
    netlist = characterise.write_netlist(SCAN, tmp_path / "netlists")
    template = bench.template("retry test")

    def trials_in(name, text):
        run = tmp_path / name
        pool._stage(run, pool.Deck(name, "* unused\n", timing._deck_files(netlist, corner), None),
                   kit.osdi_path().resolve())
        found = constraints.Trials(bench, text, run, thresholds)
        constraints._reference(found)
        return found

    # the trapezoidal run alone stops, and the pool would let it through as a row job's first trial
    alone = trials_in("alone", template)
    text, _ = constraints.trial_text(template, bench, 107.596)
    (alone.run_dir / "deck.sp").write_text(text)
    returncode, _, _ = pool._simulate(alone.run_dir)
    output = (alone.run_dir / "ngspice.out").read_text(errors="replace").splitlines()
    assert any(constraints.TIMESTEP_TOO_SMALL.search(line) for line in output)
    assert pool._failure(output, returncode, ()) is not None
    assert pool._failure(output, returncode, constraints.RETRIED_ERRORS) is None

    # every job of the table's rows, its check between grid points and the tightness check lets it through
    jobs = [constraints.row_deck(SCAN, corner, netlist, thresholds, table, 226.3),
            *between.decks(SCAN, corner, netlist, thresholds, {table.label(SCAN)}),
            constraints.tightness_deck(SCAN, corner, netlist, thresholds, {table.label(SCAN): 37.723}, 20, 80)]
    assert [job.expected_errors for job in jobs] == [constraints.RETRIED_ERRORS] * 4

    retried = trials_in("retried", template)
    found = constraints.trial(retried, table, 107.596)
    # a second simulation: the trapezoidal rule at a tenth of ngspice's default reltol finishes the same trial
    tighter = trials_in("tighter", deck.with_options(template, "reltol=1e-4"))
    second = constraints.trial(tighter, table, 107.596)
    print(found, retried.reference_ps, second, tighter.reference_ps)
    assert retried.retries == 1 and tighter.retries == 0
    assert found.passed and second.passed
    assert found.delay_ps == pytest.approx(second.delay_ps, abs=0.5)
