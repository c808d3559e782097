"""Setup and hold"""

import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ocf import bisect, gate, pool, timing
from ocf.deck import PLACEHOLDER, fill, spice_number, with_options
from ocf.measure import MeasureError, crossing, crossings, value_at
from ocf.raw import read_raw
from ocf.specs import Constrained

# data and clock slews of the setup and hold tables: 40 and 160 ps bound the error between grid points at every
# corner (python -m ocf between, scripts/grid_study.py)
SLEWS_PS = (5, 20, 40, 80, 160, 320)
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
PUSH_OUT = 0.10
GLITCH_FRACTION = 0.10
FINAL_FRACTION = 0.10
WIDTH_PS = 0.5
STEP_PS = 10
# a trial reads 50% crossings only, which moved the written values by less than one final bracket at trtol 1
TRUNCATION_TOLERANCE = 1
BRACKET_LIMIT = 12
BISECT_LIMIT = 10
TRIAL_KEYS = ("EARLY", "LATE", "STOP")
# A trial that ngspice stops with its time step too small runs once more with Gear's integration in place of the
# trapezoidal rule. The pool lets a job's own first trial through to that rule with these two lines.
RETRY_OPTIONS = "method=gear"
RETRY_WHY = "run again: ngspice stopped this trial with its time step too small under the trapezoidal rule"
RETRIED_ERRORS = (r"(?i)\bdoAnalyses:.*\btimestep too small\b", r"(?i)^\s*tran simulation\(s\) aborted\s*$")
TIMESTEP_TOO_SMALL = re.compile(RETRIED_ERRORS[0])
RULE = (f"push-out {PUSH_OUT:g}, hold glitch {GLITCH_FRACTION:g} of VDD, final level within {FINAL_FRACTION:g} "
        f"of VDD, hold early edge a settle window before the late one")
CONSTRAINTS_MODULES = (str(Path(__file__).resolve()), str(Path(bisect.__file__).resolve()),
                       str(Path(gate.__file__).resolve()), str(timing.TIMING_MODULE))


class Stopped(Exception):
    pass


@dataclass(frozen=True)
class Table:
    check: str
    edge: str
    pin: str | None = None
    # the held levels, where the pin has more than one entry; None takes the pin's one entry
    held: tuple | None = None

    def timing_type(self, cell):
        return f"{self.check}_{'rising' if cell.constraint_edge == 'rise' else 'falling'}"

    def data(self, cell):
        return self.pin or cell.data

    def entry(self, cell):
        """The constrained entry of the table: its pin and the inputs held while it is measured."""
        if self.held is not None:
            return Constrained(self.data(cell), self.held)
        return Constrained(self.data(cell), tuple(sorted(cell.held(self.data(cell)).items())))

    @property
    def group(self):
        return f"{self.edge}_constraint"

    @property
    def captured(self):
        # a setup trial captures its data edge's new level, a hold trial the level before its late edge
        return int((self.edge == "rise") == (self.check == "setup"))

    def label(self, cell):
        return f"{cell.pin_label(self.entry(cell))}_{self.timing_type(cell)}_{self.group}"

    def deck_label(self, cell):
        # a cell with one constrained pin names its decks by check and edge alone
        prefix = f"{cell.pin_label(self.entry(cell))}_" if len(cell.constrained_pins) > 1 else ""
        return f"{prefix}{self.check}_{self.edge}"


TABLES = tuple(Table(check, edge) for check in CHECKS for edge in EDGES)


def tables(cell):
    """The setup and hold tables of every constrained pin of a cell, pin by pin."""
    pins = [entry.pin for entry in cell.constrained_pins]
    return [Table(check, edge, entry.pin, entry.held if pins.count(entry.pin) > 1 else None)
            for entry in cell.constrained_pins for check in CHECKS for edge in EDGES]


@dataclass(frozen=True)
class Verdict:
    passed: bool
    delay_ps: float | None
    reason: str


@dataclass(frozen=True)
class Bench:
    """One cell at one corner, slews and captured level fixed, for trials that differ only in data timing."""
    cell: object
    corner: object
    thresholds: object
    data_slew_ps: float
    clock_slew_ps: float
    captured: int
    pin: str | None = None
    held: tuple | None = None
    # the output load, the smallest of the index where none is given
    load: float | None = None

    @property
    def data(self):
        return self.pin or self.cell.data

    @property
    def entry(self):
        return Table("setup", "rise", self.data, self.held).entry(self.cell)

    @property
    def stored(self):
        """The state that the captured level of the data pin stores, with the held inputs at their levels."""
        return self.cell.stored(self.entry, self.captured)

    @property
    def load_ff(self):
        return timing.loads_ff(self.cell.drive)[0] if self.load is None else self.load

    @property
    def settle(self):
        return timing.settle_ps(self.corner, self.load_ff)

    @property
    def gate(self):
        return self.cell.kind == "clock-gate"

    def generous_ps(self):
        """Setup that ends the data ramp a settle window before the clock ramp starts."""
        return self.settle + (self.clock_slew_ps + self.data_slew_ps) / 0.8 / 2

    def hold_early_ps(self, late):
        """Generous setup of a hold trial, moved earlier so that a settle window separates the two data ramps."""
        return max(self.generous_ps(), self.settle + self.data_slew_ps / 0.8 - late)

    def high_ps(self, late):
        """The clock gate's high time, from 50% to 50%: its fall starts a settle window after both ramps end."""
        ramp_clock = self.clock_slew_ps / 0.8
        last = ramp_clock / 2 if late is None else max(ramp_clock / 2, late + self.data_slew_ps / 0.8 / 2)
        return last + self.settle + ramp_clock / 2

    def times(self, early, late=None):
        """Clock edge, start of the quiet time before it, and stop of one trial, in ps."""
        ramp_clock = self.clock_slew_ps / 0.8
        ramp_data = self.data_slew_ps / 0.8
        quiet = 3 * self.settle + 2 * timing.FAST_RAMP_PS
        clock = quiet + max(ramp_clock / 2, early + ramp_data / 2)
        if self.gate:
            # the clock gate's trial ends a settle window after the clock's fall
            fall = clock + self.high_ps(late)
            return {"quiet": quiet, "clock": clock, "fall": fall, "stop": fall + ramp_clock / 2 + self.settle}
        last = ramp_clock / 2 if late is None else max(ramp_clock / 2, late + ramp_data / 2)
        return {"quiet": quiet, "clock": clock, "stop": clock + last + self.settle}

    def template(self, plan):
        """The trial deck with every value filled but the data timing and stop."""
        cell, corner = self.cell, self.corner
        # the measured ramp runs from idle to active: a latch's is its closing edge, so it starts open
        idle, active = (0.0, corner.vdd) if cell.constraint_edge == "rise" else (corner.vdd, 0.0)
        new = corner.vdd * self.captured
        keep = {key: f"<<{key}>>" for key in TRIAL_KEYS + (("HIGH",) if self.gate else ())}
        clock_levels = {} if self.gate else {"CLOCK_IDLE": spice_number(idle), "CLOCK_ACTIVE": spice_number(active)}
        renamed = timing.held_ports(cell, self.data, {cell.clock: "clk", self.data: "d", cell.output: "out"},
                                    self.entry.held)
        return fill("gate" if self.gate else "constraint", options=cell.deck_options(corner.name), values={
            **keep,
            **clock_levels,
            "PLAN": plan,
            "CELL": cell.name,
            "TEMP": spice_number(corner.temp),
            "VDD": spice_number(corner.vdd),
            "LOAD": spice_number(self.load_ff * 1e-15),
            "DATA_OLD": spice_number(corner.vdd - new),
            "DATA_NEW": spice_number(new),
            "CLOCK_RAMP": spice_number(self.clock_slew_ps / 0.8 * 1e-12),
            "DATA_RAMP": spice_number(self.data_slew_ps / 0.8 * 1e-12),
            "FAST_RAMP": spice_number(timing.FAST_RAMP_PS * 1e-12),
            "SETTLE": spice_number(self.settle * 1e-12),
            "PORTS": timing.instance_ports(cell.name, renamed),
            **timing.step_control(TRUNCATION_TOLERANCE),
        })


def trial_text(template, bench, early, late=None):
    # a missing late edge is placed a second after the stop, outside the run, and tran
    # takes its stop with six digits, so the run goes on 1 ps past the stop
    times = bench.times(early, late)
    values = {"EARLY": spice_number(early * 1e-12),
              "LATE": spice_number(1.0 if late is None else late * 1e-12),
              "STOP": spice_number((times["stop"] + 1) * 1e-12)}
    if bench.gate:
        values["HIGH"] = spice_number(bench.high_ps(late) * 1e-12)
    return PLACEHOLDER.sub(lambda m: values[m.group(1)], template), times


def output_edge(cell, captured):
    return "fall" if bool(captured) == bool(cell.output_inverted) else "rise"


def judge(t, clock, out, *, vdd, clock_edge, out_edge, clock_pct, out_pct, start, stop, reference_ps, hold,
          what="clock-to-output"):
    """Whether a trial captured its level in time, and for hold, kept it.

    clock is the waveform the delay is timed from: the clock of a flip-flop, the data of a latch."""
    target = vdd if out_edge == "rise" else 0.0
    final = value_at(t, out, stop)
    if abs(final - target) > FINAL_FRACTION * vdd:
        return Verdict(False, None, f"output ends at {final:.3f} V, not at {target:.3f} V")

    # time the capture to the output's last crossing, so that a capture that turns back and resolves late is late
    t_clock = crossing(t, clock, vdd * clock_pct / 100, clock_edge, after=start, before=stop)
    toward = crossings(t, out, vdd * out_pct / 100, out_edge, after=start, before=stop, interpolation="cubic")
    if not len(toward):
        return Verdict(False, None, "output never crosses toward its captured level")
    t_out = float(toward[-1])
    delay = (t_out - t_clock) * 1e12
    if reference_ps is not None and delay > (1 + PUSH_OUT) * reference_ps:
        return Verdict(False, delay, f"{what} {delay:.2f} ps is {100 * (delay / reference_ps - 1):.1f}% "
                                     f"over its {reference_ps:.2f} ps with generous setup and hold")

    # hold the captured level once reached
    if hold:
        t = np.asarray(t)
        after = np.asarray(out)[t >= toward[0]]
        toward_target = after if out_edge == "rise" else -after
        retreat = float(np.max(np.maximum.accumulate(toward_target) - toward_target))
        if retreat > GLITCH_FRACTION * vdd:
            return Verdict(False, delay, f"output moves {100 * retreat / vdd:.1f}% of VDD back after the capture")
    return Verdict(True, delay, "")


class Trials:
    """The trials of one bench, run one after another in the job's own folder."""

    def __init__(self, bench, template, run_dir, thresholds):
        self.bench = bench
        self.template = template
        self.run_dir = Path(run_dir)
        self.thresholds = thresholds
        self.cpu_s = 0.0
        self.runs = 0
        self.retries = 0
        self.reference_ps = None

    def _simulate(self, text, early, late):
        (self.run_dir / "constraint.raw").unlink(missing_ok=True)
        (self.run_dir / "deck.sp").write_text(text)
        returncode, cpu_s, _ = pool._simulate(self.run_dir)
        self.cpu_s += cpu_s
        if returncode < 0:
            # a run stopped by a signal says nothing of the point, so the whole row fails and is not cached
            raise Stopped(f"trial at {early:g}/{late} ps: ngspice stopped by signal {-returncode}")
        return returncode

    def _problem(self, returncode, early, late, again=""):
        """What went wrong in the run in the folder, or None, and whether ngspice stopped it with its time step
        too small; again follows the message of a trial run again."""
        output = (self.run_dir / "ngspice.out").read_text(errors="replace").splitlines()
        problem = pool._failure(output, returncode, ())
        if problem and pool.limit_reached(output):
            # a run stopped at the time-point limit says nothing of the point either
            raise Stopped(f"trial at {early:g}/{late} ps: {problem}{again}")
        # the rule that the pool applies to a job's first trial
        too_small = (bool(problem) and pool._failure(output, returncode, RETRIED_ERRORS) is None
                     and any(TIMESTEP_TOO_SMALL.search(line) for line in output))
        return problem and f"{problem}{again}", too_small

    def run(self, early, late=None, reference_ps=None, text=None):
        """One trial's verdict; text is the deck that the pool has run already in the folder, where it is that
        trial's."""
        bench, th = self.bench, self.thresholds
        if text is None:
            text, times = trial_text(self.template, bench, early, late)
            returncode = self._simulate(text, early, late)
        else:
            times = bench.times(early, late)
            returncode = 0
        self.runs += 1
        problem, too_small = self._problem(returncode, early, late)
        if too_small:
            self.retries += 1
            returncode = self._simulate(with_options(text, RETRY_OPTIONS, RETRY_WHY), early, late)
            problem, _ = self._problem(returncode, early, late, f", run again with {RETRY_OPTIONS}")
        if problem:
            raise MeasureError(f"trial at {early:g}/{late} ps: {problem}")
        plot, = read_raw(self.run_dir / "constraint.raw")
        cell = bench.cell
        if bench.gate:
            return gate.judge(plot["time"], plot["v(clk)"], plot["v(out)"], vdd=bench.corner.vdd,
                              clock_pct=th.input_rise, out_pct=th.output_rise, clock_fall_pct=th.input_fall,
                              out_fall_pct=th.output_fall, start=times["quiet"] * 1e-12,
                              stop=times["stop"] * 1e-12, enabled=bool(bench.stored), reference=reference_ps)
        out_edge = output_edge(cell, bench.stored)
        if cell.kind == "latch":
            # a latch's delay runs from the data edge that it lets through while transparent
            trigger, trigger_edge = plot["v(d)"], "rise" if bench.captured else "fall"
        else:
            trigger, trigger_edge = plot["v(clk)"], cell.constraint_edge
        return judge(plot["time"], trigger, plot["v(out)"], vdd=bench.corner.vdd,
                     clock_edge=trigger_edge, out_edge=out_edge,
                     clock_pct=th.input_rise if trigger_edge == "rise" else th.input_fall,
                     out_pct=th.output_rise if out_edge == "rise" else th.output_fall,
                     start=times["quiet"] * 1e-12, stop=times["stop"] * 1e-12,
                     reference_ps=reference_ps, hold=late is not None,
                     what="data-to-output" if cell.kind == "latch" else "clock-to-output")


def trial(trials, table, x):
    """One trial of a table at offset x, judged against the bench's reference."""
    bench = trials.bench
    if table.check == "setup":
        return trials.run(x, None, trials.reference_ps)

    return trials.run(bench.hold_early_ps(x), x, trials.reference_ps)


def _search(trials, table, start):
    """Bisect one point of a table on the signed offset, by the push-out rule."""
    step = STEP_PS * timing.settle_scale(trials.bench.corner)
    return bisect.offset(lambda x: trial(trials, table, x).passed, start, step, WIDTH_PS, BRACKET_LIMIT, BISECT_LIMIT)


def _reference(trials, text=None):
    bench = trials.bench
    verdict = trials.run(bench.generous_ps(), None, None, text=text)
    if not verdict.passed:
        raise MeasureError(f"data slew {bench.data_slew_ps:g} ps, clock slew {bench.clock_slew_ps:g} ps: "
                           f"reference trial fails ({verdict.reason})")
    # a clock gate's reference is the pair of its GCLK edges, and none where it stays low
    if bench.gate:
        trials.reference_ps = (verdict.rise_ps, verdict.fall_ps) if bench.stored else None
    else:
        trials.reference_ps = verdict.delay_ps


def row_deck(cell, corner, netlist, thresholds, table, clock_slew, data_slews=SLEWS_PS, start=0.0, load=None):
    """One job: the points of one table row, each bracket started from the one before, at the smallest load of
    the index or the load given."""
    if {thresholds.input_rise, thresholds.input_fall} != {50.0}:
        raise MeasureError("the constraint deck places its edges by their 50% crossings, "
                           f"not the library's {thresholds.input_rise}/{thresholds.input_fall}%")
    benches = [Bench(cell, corner, thresholds, s, clock_slew, table.captured, table.pin, table.held, load)
               for s in data_slews]
    what = "data" if len(cell.constrained_pins) == 1 else table.data(cell)
    if cell.pin_label(table.entry(cell)) != table.data(cell):
        what += f" ({cell.when(table.entry(cell))})"
    plan = (f"{table.check} of the {table.edge} {what} edge, clock slew {clock_slew:g} ps, "
            f"data slews {' '.join(f'{s:g}' for s in data_slews)} ps, step {STEP_PS} ps scaled, "
            f"width {WIDTH_PS} ps, limits {BRACKET_LIMIT} and {BISECT_LIMIT}, {rule(cell)}")
    first = benches[0]
    text, _ = trial_text(first.template(plan), first, first.generous_ps())
    measure = partial(measure_row, benches=tuple(benches), table=table, plan=plan, start=start)
    at = "" if load is None else f"_load{load:g}"
    return pool.Deck(name=f"{cell.name}/{corner.name}/constraint/{table.deck_label(cell)}_clock{clock_slew:g}{at}",
                     text=text, files=timing._deck_files(netlist, corner), measure=measure,
                     measure_modules=CONSTRAINTS_MODULES, expected_errors=RETRIED_ERRORS,
                     points=len(benches))


def measure_row(run_dir, deck, *, benches, table, plan, start):
    results = []
    cpu_s = 0.0
    runs = 0
    retries = 0
    for index, bench in enumerate(benches):
        trials = Trials(bench, bench.template(plan), run_dir, bench.thresholds)
        point = {"data_slew_ps": bench.data_slew_ps, "clock_slew_ps": bench.clock_slew_ps}

        # measure the reference, already run for the first point, then bisect
        try:
            _reference(trials, deck.text if index == 0 else None)
            outcome = _search(trials, table, start)
        except MeasureError as err:
            # a failed trial is an error of its point, and the row goes on
            point.update({"status": "error", "value_ps": None, "low_ps": None, "high_ps": None,
                          "reason": str(err).splitlines()[0], "reference_ps": trials.reference_ps})
        else:
            point.update({"status": outcome.status, "value_ps": outcome.high if outcome.found else None,
                          "low_ps": outcome.low, "high_ps": outcome.high, "reason": outcome.reason,
                          "reference_ps": trials.reference_ps})
            if outcome.found:
                start = outcome.high
        point["runs"] = trials.runs
        point["retries"] = trials.retries
        cpu_s += trials.cpu_s
        runs += trials.runs
        retries += trials.retries
        results.append(point)
    return {"points": results, "cpu_s": cpu_s, "runs": runs, "retries": retries}


def rule(cell):
    return gate.RULE if cell.kind == "clock-gate" else RULE


def tightness_deck(cell, corner, netlist, thresholds, written, data_slew, clock_slew):
    """One job: each written table value at one grid point passes, and 1 ps short of it fails."""
    chosen = [table for table in tables(cell) if table.label(cell) in written]
    if not chosen:
        raise MeasureError(f"{cell.name} at {corner.name}: no constraint table to check")

    # one bench, with one reference run, per constrained entry and captured level
    entries = list(cell.constrained_pins)
    keys = sorted({(table.entry(cell), table.captured) for table in chosen},
                  key=lambda k: (entries.index(k[0]), -k[1]))
    benches = tuple(Bench(cell, corner, thresholds, data_slew, clock_slew, captured, entry.pin, entry.held)
                    for entry, captured in keys)
    plan = (f"tightness at data slew {data_slew:g} ps, clock slew {clock_slew:g} ps, {rule(cell)}: "
            + ", ".join(f"{table.label(cell)} {written[table.label(cell)]:g} ps" for table in chosen))
    text, _ = trial_text(benches[0].template(plan), benches[0], benches[0].generous_ps())
    measure = partial(measure_tightness, benches=benches, tables=tuple(chosen), plan=plan,
                      written=tuple(sorted(written.items())))
    return pool.Deck(name=f"{cell.name}/{corner.name}/constraint/tightness", text=text,
                     files=timing._deck_files(netlist, corner), measure=measure,
                     measure_modules=CONSTRAINTS_MODULES, expected_errors=RETRIED_ERRORS,
                     points=len(chosen))


def measure_tightness(run_dir, deck, *, benches, tables, plan, written):
    written = dict(written)
    found = {}
    cpu_s = 0.0
    retries = 0
    for index, bench in enumerate(benches):
        trials = Trials(bench, bench.template(plan), run_dir, bench.thresholds)
        _reference(trials, deck.text if index == 0 else None)
        for table in tables:
            if (table.captured, table.entry(bench.cell)) != (bench.captured, bench.entry):
                continue
            value = written[table.label(bench.cell)]
            at, short = trial(trials, table, value), trial(trials, table, value - 1)
            found[table.label(bench.cell)] = {
                "value_ps": value, "reference_ps": trials.reference_ps,
                "at": _figures(at), "short": _figures(short),
            }
        cpu_s += trials.cpu_s
        retries += trials.retries
    return {"tables": found, "cpu_s": cpu_s, "retries": retries}


def _figures(verdict):
    if isinstance(verdict, gate.Verdict):
        return {"passed": verdict.passed, "rise_ps": verdict.rise_ps, "fall_ps": verdict.fall_ps,
                "reason": verdict.reason}
    return {"passed": verdict.passed, "delay_ps": verdict.delay_ps, "reason": verdict.reason}


def row_decks(cell, corner, netlist, thresholds):
    return [row_deck(cell, corner, netlist, thresholds, table, clock_slew)
            for table in tables(cell) for clock_slew in SLEWS_PS]
