"""Strike decks and the upset rule"""

import math
import re
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from ocf import kit, pool, timing
from ocf.deck import PLACEHOLDER, fill, spice_number
from ocf.measure import EDGES, MeasureError, crossings, value_at
from ocf.raw import read_raw

# ngspice's truncation-error control picks the steps, as in the clock-to-output decks, under a largest step;
# STEP_PS is the step that the timestep check halves, with every other limit
STEP_PS = 1
LARGEST_STEP_PS = 20
TRUNCATION_TOLERANCE = 0.5
CHARGE_LIMIT_FC = 50.0
CHARGE_TOLERANCE = 0.01
LEVEL_FRACTION = 0.10
SETTLED_FRACTION = 0.01
EXCURSION_FRACTION = 0.001
# the strike comes this long after the loaded snapshot
LEAD_PS = 10
# a window bench's clock crosses 50% at its edge within this, and a pulse starts within this of its strike
EDGE_TOLERANCE_PS = 0.5
PULSE_START_PS = 1.0
TRIAL_KEYS = ("AMP", "TAU_FALL", "STOP", "MARKS")
# breakpoints per fall constant over the pulse, at the step limits as set
MARKS_PER_TAU = 5
# recovery of a run whose end is not settled, in settle windows, tried in turn
RECOVERY_EXTENSIONS = (4, 16)
SNAPSHOT_DIGITS = 6
INITIAL_PER_LINE = 6
STRIKE_MODULE = Path(__file__).resolve()


class IntegrityError(Exception):
    """A strike that breaks a rule guarding the method itself, which stops the command."""


class Unsettled(MeasureError):
    """A strike whose struck node or partner has not reached a rail at the end of the run, or that disagree."""


def total_charge(amplitude, tau_rise, tau_fall):
    """The whole charge of a double-exponential pulse, I0 (tau_fall - tau_rise)."""
    return amplitude * (tau_fall - tau_rise)


def window_charge(amplitude, tau_rise, tau_fall, window):
    """The charge the pulse delivers in its first window seconds."""
    return amplitude * (tau_fall * (1 - math.exp(-window / tau_fall)) - tau_rise * (1 - math.exp(-window / tau_rise)))


def amplitude_of(charge, tau_rise, tau_fall):
    return charge / (tau_fall - tau_rise)


def bench_load_ff(cell):
    """The output load of every strike bench: the largest of the cell's delay index, where the charge is least."""
    return timing.loads_ff(cell.drive)[-1]


def step_limits(step_ps):
    """The step limits of a strike or snapshot run whose pulse step is step_ps; a halved run halves them all."""
    share = step_ps / STEP_PS
    # the trapezoidal rule's step follows the square root of trtol, so trtol goes with the square of the share
    return {"STEP": spice_number(step_ps * 1e-12), "LARGEST": spice_number(LARGEST_STEP_PS * share * 1e-12),
            "TRTOL": spice_number(TRUNCATION_TOLERANCE * share ** 2),
            "CHGTOL": spice_number(timing.CHARGE_TOLERANCE_C)}


def strike_netlist(cell, site, folder):
    """The cell's netlist with the struck terminal and its partner's added to its ports, so that the deck can
    reach them."""
    text = kit.extract_cell(cell.name)
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(cell.name)}\s.*)$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise kit.KitError(f"{cell.name}: no single .subckt line to add the struck terminal to")
    text = pattern.sub(lambda m: f"{m.group(1)} {site.terminal} {site.partner_terminal}", text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.strike.{site.terminal}.{site.partner_terminal}.sp"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def _pwl(points, vdd):
    return " ".join(f"{spice_number(t * 1e-12)} {spice_number(level * vdd)}" for t, level in points)


@dataclass(frozen=True)
class HeldState:
    """One state that strikes start from: the cell storing a value, the clock at one level, the data input at the
    complement, the output loaded, written with one pulse step."""
    cell: object
    corner: object
    load_ff: float
    stored: int
    clock: int
    step_ps: float = STEP_PS
    # inputs tied to their rails, as (pin, level) pairs, while every other input follows the data input; empty
    # ties those that the data pin's first constrained entry holds
    held: tuple = ()
    # the data input turns to the complement of the stored value once the latch holds; a window bench keeps it
    # at the stored value, so that the state after a clock edge is the state before it
    turn: bool = True

    @property
    def data(self):
        return 1 - self.stored if self.turn else self.stored

    @property
    def settle(self):
        """The clock-to-output deck's settle window at the largest load of the cell's index, whatever the bench
        load, so that every snapshot of a cell and corner waits as long and a load study compares loads alone."""
        return timing.settle_ps(self.corner, timing.loads_ff(self.cell.drive)[-1])

    def events(self):
        """The clock and data points, the time the data input turns over, and the end of the run."""
        w, ramp = self.settle, timing.FAST_RAMP_PS
        active = int(self.cell.active_edge == "rise")
        idle = 1 - active
        # the clock opens the latch at w / 4; a latch that holds at the idle level closes again at w / 2, and the
        # data input turns over once the latch holds
        clock = [(0, idle), (w / 4, idle), (w / 4 + ramp, active)]
        turn = w / 2
        if self.clock == idle:
            clock += [(w / 2, active), (w / 2 + ramp, idle)]
            turn = 0.625 * w
        data = [(0, self.stored), (turn, self.stored), (turn + ramp, self.data)]
        return clock, data, turn + ramp, turn + ramp + 2 * w

    @property
    def name(self):
        held = "".join(f"_{pin}{level}" for pin, level in self.held)
        kept = "" if self.turn else "_kept"
        return (f"{self.cell.name}/{self.corner.name}/snapshot/stored{self.stored}_clock{self.clock}_"
                f"load{self.load_ff:g}_step{self.step_ps:g}{held}{kept}")

    def followers(self):
        """The inputs that follow the data input: its own pin, and every input not held where held is given."""
        if not self.held:
            return (self.cell.data,)
        return tuple(pin for pin in self.cell.inputs[1:] if pin not in dict(self.held))

    def describe(self):
        tied = "".join(f", {pin} at {level}" for pin, level in self.held)
        return (f"{self.cell.name} at {self.corner.name}, storing {self.stored}, {self.cell.clock} at "
                f"{self.clock}, {' and '.join(self.followers())} at {self.data}{tied}, {self.load_ff:g} fF, "
                f"pulse step {self.step_ps:g} ps")

    def ports(self):
        renamed = {self.cell.clock: "clk", self.cell.output: "out", **{pin: "d" for pin in self.followers()}}
        renamed = timing.held_ports(self.cell, self.cell.data, renamed, self.held or None)
        return timing.instance_ports(self.cell.name, renamed)

    def deck(self, netlist):
        clock, data, turn, stop = self.events()
        text = fill("snapshot", options=self.cell.deck_options(self.corner.name), values={
            "CELL": self.cell.name, "HELD": self.describe(), "NETLIST": "cell.sp",
            "TEMP": spice_number(self.corner.temp), "VDD": spice_number(self.corner.vdd),
            "LOAD": spice_number(self.load_ff * 1e-15), "CLOCK": _pwl(clock, self.corner.vdd),
            "DATA": _pwl(data, self.corner.vdd), "PORTS": self.ports(), "STOP": spice_number(stop * 1e-12),
            **step_limits(self.step_ps)})
        files = (("model.pm", str(kit.model_card(self.corner.process))), ("cell.sp", str(netlist)))
        return pool.Deck(name=self.name, text=text, files=files, measure_modules=(str(STRIKE_MODULE),),
                         measure=partial(measure_snapshot, window_start_ps=stop - self.settle), points=1)


def measure_snapshot(run_dir, deck, *, window_start_ps):
    """Every node's voltage at the end of the snapshot run, how far it moved over the last settle window, and the
    output's last turn: its last 50% crossing and the 10-90% time of that edge."""
    plot, = read_raw(Path(run_dir) / "snapshot.raw")
    t = np.asarray(plot["time"], dtype=float)
    last = t >= window_start_ps * 1e-12
    values = {}
    moves = {}
    for name in plot.names[1:]:
        match = re.fullmatch(r"v\((out|x1\.[^)]+)\)", name.lower())
        if not match:
            continue
        voltage = np.asarray(plot[name], dtype=float)
        values[match.group(1)] = round(float(voltage[-1]), SNAPSHOT_DIGITS)
        moves[match.group(1)] = round(float(np.max(np.abs(voltage[last] - voltage[-1]))), SNAPSHOT_DIGITS)
    if "out" not in values or len(values) < 2:
        raise MeasureError(f"{deck.name}: the snapshot holds no output or no node of the cell")

    # the output's last edge, where it has one: its 50% crossing and the end of its 10-90% transition
    out = np.asarray(plot["v(out)"], dtype=float)
    vdd = float(np.max(np.asarray(plot["v(vdd)"], dtype=float)))
    turn = None
    last_edges = {edge: crossings(t, out, vdd / 2, edge) for edge in EDGES}
    found = {edge: float(times[-1]) for edge, times in last_edges.items() if len(times)}
    if found:
        edge = max(found, key=found.get)
        first, second = ((LEVEL_FRACTION, 1 - LEVEL_FRACTION) if edge == "rise"
                         else (1 - LEVEL_FRACTION, LEVEL_FRACTION))
        starts = crossings(t, out, first * vdd, edge, before=found[edge])
        ends = crossings(t, out, second * vdd, edge, after=found[edge])
        turn = {"edge": edge, "cross_ps": round(found[edge] * 1e12, 3),
                "start_ps": round(float(starts[-1]) * 1e12, 3) if len(starts) else None,
                "end_ps": round(float(ends[0]) * 1e12, 3) if len(ends) else None}
    mover = max(moves, key=lambda name: (moves[name], name))
    return {"values": values, "moves": moves, "time_points": len(t), "stop_ps": round(float(t[-1]) * 1e12, 3),
            "window_start_ps": round(window_start_ps, 3), "output_turn": turn,
            "largest_move": {"node": mover, "volts": moves[mover]}}


@dataclass(frozen=True)
class Bench:
    """One storage node of one cell at one corner, struck in one polarity from the snapshot of its held state."""
    cell: object
    corner: object
    node: str
    polarity: str
    site: object
    # the netlist's text enters the cache key through the deck's files, so its path stays out of the key
    netlist: str = field(repr=False)
    stored: int = 1
    tau_rise_ps: float = 2.0
    load_ff: float = 0.0
    step_ps: float = STEP_PS
    # every node's voltage in the snapshot, as (name, volts) pairs
    snapshot: tuple = ()
    held: tuple = ()
    turn: bool = True

    @property
    def held_level(self):
        """The node's level before the strike: 1 for a 101 strike, 0 for a 010 strike."""
        return int(self.polarity == "101")

    @property
    def clock(self):
        return self.cell.holding_clock(self.node)

    @property
    def recovery(self):
        """The settle window of the cell's latch loop, at the smallest load, where the node and its partner
        settle whatever the output does."""
        return timing.settle_ps(self.corner, timing.loads_ff(self.cell.drive)[0])

    @property
    def strike_ps(self):
        return LEAD_PS

    @property
    def state_check_ps(self):
        """When the node, its partner and the output are read for the stored state: at the bench's lead, which is
        the strike's time on a bench without a clock edge and lies before the edge on one with it."""
        return LEAD_PS

    def clock_source(self, vdd):
        """The clock source's value: held at the snapshot's level."""
        return spice_number(self.clock * vdd)

    def state(self):
        """The held state that the bench's snapshot was taken from."""
        return HeldState(self.cell, self.corner, self.load_ff, self.stored, self.clock, self.step_ps, self.held,
                         self.turn)

    def stop_ps(self, tau_fall_ps, recovery=1):
        """The strike, five fall constants and the recovery, in settle windows."""
        return self.strike_ps + 5 * tau_fall_ps + recovery * self.recovery

    def expected_output(self, stored):
        """The output's logic level while the cell stores stored, with the clock at its holding level."""
        if self.cell.kind == "clock-gate":
            # the gated clock shows the latch only while CLK is high
            return stored if self.clock else 0
        return stored ^ int(self.cell.output_inverted)

    def names(self):
        """The snapshot's names of the struck node, its partner and the output."""
        return f"x1.{self.site.terminal.lower()}", f"x1.{self.site.partner_terminal.lower()}", "out"

    def initial_lines(self):
        hit, partner, _ = self.names()
        renamed = {hit: "hit", partner: "part"}
        items = [f"v({renamed.get(name, name)})={value:.{SNAPSHOT_DIGITS}f}" for name, value in self.snapshot]
        return "\n".join(".ic " + " ".join(items[k:k + INITIAL_PER_LINE])
                         for k in range(0, len(items), INITIAL_PER_LINE))

    def template(self, plan):
        cell, corner = self.cell, self.corner
        state = self.state()
        source, sink = ("hit", "vss") if self.polarity == "101" else ("vdd", "hit")
        return fill("strike", options=cell.deck_options(corner.name), values={
            **{key: f"<<{key}>>" for key in TRIAL_KEYS},
            **step_limits(self.step_ps),
            "PLAN": plan,
            "HELD": state.describe(),
            "CELL": cell.name,
            "NETLIST": self.netlist_name,
            "TEMP": spice_number(corner.temp),
            "VDD": spice_number(corner.vdd),
            "LOAD": spice_number(self.load_ff * 1e-15),
            "TAU_RISE": spice_number(self.tau_rise_ps * 1e-12),
            "STRIKE": spice_number(self.strike_ps * 1e-12),
            "CLOCK": self.clock_source(corner.vdd),
            "DATA": spice_number(state.data * corner.vdd),
            "PORTS": state.ports(),
            "SOURCE": source,
            "SINK": sink,
            "INITIAL": self.initial_lines(),
        })

    @property
    def netlist_name(self):
        # each struck terminal has its own netlist, named apart from the timing decks' cell.sp
        return f"strike_{self.site.terminal}_{self.site.partner_terminal}.sp"

    def files(self):
        return (("model.pm", str(kit.model_card(self.corner.process))), (self.netlist_name, str(self.netlist)))

    def where(self):
        held = "".join(f", {pin} at {level}" for pin, level in self.held)
        return f"{self.cell.name} at {self.corner.name}, node {self.node}, polarity {self.polarity}{held}"


@dataclass(frozen=True)
class EdgeBench(Bench):
    """A strike near a clock edge: the held state before the edge with the data input kept at the stored value,
    the clock turning at edge_ps with the fast ramp, and the strike offset_ps after the edge (before it where
    negative)."""
    edge_ps: float = 0.0
    before: int = 0
    offset_ps: float = 0.0

    @property
    def clock(self):
        return self.before

    @property
    def strike_ps(self):
        return self.edge_ps + self.offset_ps

    def clock_source(self, vdd):
        start = self.edge_ps - timing.FAST_RAMP_PS / 2
        points = [(0, self.before), (start, self.before), (start + timing.FAST_RAMP_PS, 1 - self.before)]
        return f"pwl({_pwl(points, vdd)})"

    def where(self):
        edge = "rising" if self.before == 0 else "falling"
        return f"{super().where()}, {self.offset_ps:+g} ps from the {edge} clock edge"


def held_bench(cell, corner, node, polarity, site, netlist, tau_rise_ps, load_ff, snapshots, step_ps=STEP_PS,
               stored=None, held=(), origin="", turn=True, edge=None):
    """The bench of one node and polarity on the snapshot of its held state. snapshots maps each stored value
    to its snapshot record at the node's clock level, load, step and held inputs; the stored value is the one
    where the node holds the polarity's level, or the one given, and every snapshot fault is an integrity error.
    origin names the spec table of the strike, for a polarity that no stored state allows. edge gives the
    edge_ps, before and offset_ps of an EdgeBench, whose snapshots keep the data input at the stored value."""
    kind, extra = (Bench, {}) if edge is None else (EdgeBench, dict(edge))
    probe = kind(cell, corner, node, polarity, site, netlist, 1, tau_rise_ps, load_ff, step_ps, held=held, turn=turn,
                 **extra)
    vdd = corner.vdd
    where = f"{probe.where()}, load {load_ff:g} fF, pulse step {step_ps:g} ps"
    hit, partner, out = probe.names()

    # the node's level in each stored state
    levels = {}
    for value, record in sorted(snapshots.items()):
        if isinstance(record, str):
            raise IntegrityError(f"{where}: the snapshot storing {value} did not run ({record})")
        if not isinstance(record, dict) or not all(isinstance(record.get(key), dict) for key in ("values", "moves")):
            raise IntegrityError(f"{where}: the snapshot storing {value} is garbled, it has no node voltages")
        for name in (hit, partner, out):
            if name not in record["values"] or name not in record["moves"]:
                raise IntegrityError(f"{where}: the snapshot storing {value} has no node {name}")
        numbers = list(record["values"].values()) + [record["moves"][name] for name in (hit, partner, out)]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise IntegrityError(f"{where}: the snapshot storing {value} is garbled, a voltage is not a finite number")
        levels[value] = record["values"][hit]
    if stored is None:
        holding = [value for value, level in levels.items()
                   if abs(level - vdd * probe.held_level) <= LEVEL_FRACTION * vdd]
        if len(holding) != 1:
            shown = ", ".join(f"{level:.3f} V storing {value}" for value, level in sorted(levels.items()))
            raise IntegrityError(f"{where}: the node is at {shown or 'no snapshot'}, so no single stored state "
                                 "gives it the polarity's level" + (f" ({origin}, key 'polarity')" if origin else ""))
        stored = holding[0]
    if stored not in snapshots:
        raise IntegrityError(f"{where}: no snapshot storing {stored}")

    # the output's last edge ends before the last settle window
    record = snapshots[stored]
    last_edge = record.get("output_turn")
    if last_edge is not None:
        end, start = last_edge.get("end_ps") if isinstance(last_edge, dict) else None, record.get("window_start_ps")
        if not isinstance(end, (int, float)) or not isinstance(start, (int, float)) or end > start:
            raise IntegrityError(f"{where}: in the snapshot storing {stored}, the output's last edge ends at {end} ps, "
                                 f"not before the last settle window from {start} ps")

    # the struck node, its partner and the output at their rails and settled
    bench = kind(cell, corner, node, polarity, site, netlist, stored, tau_rise_ps, load_ff, step_ps,
                 tuple(sorted(record["values"].items())), held, turn, **extra)
    expected = ((hit, "the node", bench.held_level), (partner, f"its partner {site.partner}", 1 - bench.held_level),
                (out, "the output", bench.expected_output(stored)))
    for name, what, level in expected:
        value, move = record["values"][name], record["moves"][name]
        if abs(value - level * vdd) > LEVEL_FRACTION * vdd:
            raise IntegrityError(f"{where}: in the snapshot storing {stored}, {what} is at {value:.3f} V, not within "
                                 f"{LEVEL_FRACTION:.0%} of VDD of {level * vdd:.3f} V")
        if move >= SETTLED_FRACTION * vdd:
            raise IntegrityError(f"{where}: in the snapshot storing {stored}, {what} still moves by "
                                 f"{1e3 * move:.2f} mV over its last settle window, not less than "
                                 f"{SETTLED_FRACTION:.0%} of VDD")
    return bench


def pulse_marks(bench, tau_fall_ps):
    """The corners of the breakpoint source: the strike, then every fifth of a fall constant (every tenth at the
    halved limits) up to five fall constants after it."""
    count = round(5 * MARKS_PER_TAU * STEP_PS / bench.step_ps)
    points = [(0.0, 0), (bench.strike_ps, 0)]
    points += [(bench.strike_ps + 5 * tau_fall_ps * k / count, k % 2) for k in range(1, count + 1)]
    return " ".join(f"{spice_number(t * 1e-12)} {level}" for t, level in points)


def trial_text(template, bench, amplitude_a, tau_fall_ps, recovery=1):
    values = {"AMP": spice_number(amplitude_a), "TAU_FALL": spice_number(tau_fall_ps * 1e-12),
              "STOP": spice_number(bench.stop_ps(tau_fall_ps, recovery) * 1e-12),
              "MARKS": pulse_marks(bench, tau_fall_ps)}
    return PLACEHOLDER.sub(lambda m: values[m.group(1)], template)


def clock_problem(t, clock, bench):
    """Stop a strike whose clock is not what the bench says: held at its level throughout, or crossing 50% once,
    in the edge's direction, at the window bench's edge."""
    vdd = bench.corner.vdd
    if isinstance(bench, EdgeBench):
        edge = "rise" if bench.before == 0 else "fall"
        found = crossings(t, clock, vdd / 2, edge)
        other = crossings(t, clock, vdd / 2, "fall" if edge == "rise" else "rise")
        if len(found) != 1 or len(other) or abs(found[0] * 1e12 - bench.edge_ps) > EDGE_TOLERANCE_PS:
            seen = ", ".join(f"{x * 1e12:.2f} ps" for x in found) or "none"
            raise IntegrityError(f"{bench.where()}: the clock's {edge} crossings are {seen}, not one at "
                                 f"{bench.edge_ps:g} ps")
        return
    level = vdd * bench.clock
    if np.max(np.abs(clock - level)) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{bench.where()}: the clock leaves its level {level:.3f} V during the run")


@dataclass(frozen=True)
class Verdict:
    upset: bool
    charge_fc: float
    # accepted time points of the run, and of the pulse's five fall constants
    points: int
    pulse_points: int


def judge(t, out, hit, partner, current, *, bench, amplitude_a, tau_fall_ps, baseline=None, clock=None):
    """Whether one strike upset the cell, after the rules that guard the method."""
    vdd = bench.corner.vdd
    strike = bench.strike_ps * 1e-12
    where = bench.where()
    t, out, hit, partner, current = (np.asarray(x, dtype=float) for x in (t, out, hit, partner, current))

    # the clock as the bench gives it: at its level, or on a window bench turning at the edge in its direction,
    # and the pulse starting at the strike
    if clock is not None:
        clock_problem(t, np.asarray(clock, dtype=float), bench)
    if amplitude_a > 0:
        flowing = np.flatnonzero(np.abs(current) > 1e-3 * abs(amplitude_a))
        if not len(flowing) or not strike - 1e-15 <= t[flowing[0]] <= strike + PULSE_START_PS * 1e-12:
            first = "never" if not len(flowing) else f"at {t[flowing[0]] * 1e12:.3f} ps"
            raise IntegrityError(f"{where}: the pulse starts {first}, not at the strike at {bench.strike_ps:g} ps")

    # the state before the strike, read before anything moves
    checked = bench.state_check_ps * 1e-12
    before = value_at(t, hit, strike)
    held = vdd * bench.held_level
    other = vdd - held
    if abs(value_at(t, hit, checked) - held) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{where}: the node is at {value_at(t, hit, checked):.3f} V before the strike, not at "
                             f"{held:.3f} V")
    if abs(value_at(t, partner, checked) - other) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{where}: the partner {bench.site.partner} is not at {other:.3f} V before the strike")
    expected = vdd * bench.expected_output(bench.stored)
    if abs(value_at(t, out, checked) - expected) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{where}: the output is not at {expected:.3f} V before the strike")

    # the first excursion moves toward the opposite rail; near a clock edge the node's own move without a strike,
    # the baseline (times and voltages), is taken out first
    if amplitude_a > 0:
        after = t > strike
        moved_by = hit - before
        if baseline is not None:
            moved_by = hit - np.interp(t, *baseline)
        moved = np.flatnonzero(np.abs(moved_by[after]) > EXCURSION_FRACTION * vdd)
        if not len(moved):
            raise IntegrityError(f"{where}: the node never moves by {EXCURSION_FRACTION:.1%} of VDD after the strike")
        step = moved_by[after][moved[0]]
        if (step > 0) == bool(bench.held_level):
            raise IntegrityError(f"{where}: first excursion {1e3 * step:+.1f} mV moves toward the rail "
                                 f"the node holds, not away from it")

        # the saved current against the closed form over the same window
        measured = float(np.trapezoid(current, t))
        closed = window_charge(amplitude_a, bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12, t[-1] - strike)
        if abs(measured - closed) > CHARGE_TOLERANCE * abs(closed):
            raise IntegrityError(f"{where}: integrated charge {measured * 1e15:.4g} fC differs from the closed "
                                 f"form {closed * 1e15:.4g} fC by more than {CHARGE_TOLERANCE:.0%}")

    # a latch still resolving at the end of the run has no state yet
    for what, wave in (("node", hit), (f"partner {bench.site.partner}", partner)):
        if min(abs(wave[-1]), abs(wave[-1] - vdd)) > LEVEL_FRACTION * vdd:
            raise Unsettled(f"{where}: the {what} is at {wave[-1]:.3f} V at the end of the run, not yet at a rail")

    # upset: the state has flipped at the end, at the node and at its partner
    hit_flipped = abs(hit[-1] - held) > vdd / 2
    partner_flipped = abs(partner[-1] - other) > vdd / 2
    if hit_flipped != partner_flipped:
        raise Unsettled(f"{where}: at the end of the run the node has {'' if hit_flipped else 'not '}flipped and "
                        f"the partner has {'' if partner_flipped else 'not '}flipped ({hit[-1]:.3f} V, "
                        f"{partner[-1]:.3f} V)")
    charge = total_charge(amplitude_a, bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12)
    pulse = int(np.count_nonzero((t >= strike) & (t <= strike + 5 * tau_fall_ps * 1e-12)))
    return Verdict(hit_flipped, charge * 1e15, len(t), pulse)


class Striker:
    """The strikes of one bench, run one after another in the job's own folder."""

    def __init__(self, bench, plan, run_dir):
        self.bench = bench
        self.plan = plan
        self.template = bench.template(plan)
        self.run_dir = Path(run_dir)
        self.cpu_s = 0.0
        self.runs = 0
        # the pool's own deck, already run, which serves the first strike of the same text
        self.first_text = None
        self.baselines = {}

    def simulate(self, amplitude_a, tau_fall_ps, text=None, recovery=1):
        """The waveforms of one run; text is the pool's own deck, already run."""
        bench = self.bench
        deck_text = trial_text(self.template, bench, amplitude_a, tau_fall_ps, recovery)
        if text is None and self.first_text is not None:
            if deck_text == self.first_text:
                text = self.first_text
            self.first_text = None
        charge = total_charge(amplitude_a, bench.tau_rise_ps, tau_fall_ps) * 1e3
        if charge > CHARGE_LIMIT_FC * (1 + 1e-9):
            raise IntegrityError(f"{bench.where()}: a strike of {charge:.8g} fC lies above the "
                                 f"{CHARGE_LIMIT_FC:g} fC limit")
        returncode = 0
        if text is None:
            (self.run_dir / "strike.raw").unlink(missing_ok=True)
            (self.run_dir / "deck.sp").write_text(deck_text)
            returncode, cpu_s, _ = pool._simulate(self.run_dir)
            self.cpu_s += cpu_s
            if returncode < 0:
                raise MeasureError(f"{bench.where()}: strike of {amplitude_a * 1e6:.4g} uA stopped by signal "
                                   f"{-returncode}")
        self.runs += 1
        output = (self.run_dir / "ngspice.out").read_text(errors="replace").splitlines()
        problem = pool._failure(output, returncode, ())
        if problem:
            raise MeasureError(f"{bench.where()}: strike of {amplitude_a * 1e6:.4g} uA: {problem}")
        plot, = read_raw(self.run_dir / "strike.raw")
        return plot

    def run(self, amplitude_a, tau_fall_ps, text=None):
        # a strike near the critical charge can leave the cell resolving for long, so an unsettled end runs
        # the same strike again with a longer recovery, a fixed number of times
        baseline = self.baseline(tau_fall_ps) if amplitude_a > 0 and isinstance(self.bench, EdgeBench) else None
        for recovery in (1,) + RECOVERY_EXTENSIONS:
            plot = self.simulate(amplitude_a, tau_fall_ps, text if recovery == 1 else None, recovery)
            try:
                return judge(plot["time"], plot["v(out)"], plot["v(hit)"], plot["v(part)"], plot["i(vsense)"],
                             bench=self.bench, amplitude_a=amplitude_a, tau_fall_ps=tau_fall_ps, baseline=baseline,
                             clock=plot["v(clk)"])
            except Unsettled as err:
                unsettled = err
        raise Unsettled(f"{unsettled} after {RECOVERY_EXTENSIONS[-1]} settle windows of recovery")

    def baseline(self, tau_fall_ps):
        """The struck node's waveform without a strike, once per fall constant, whose moves near a clock edge are
        the edge's own."""
        if tau_fall_ps not in self.baselines:
            plot = self.simulate(0.0, tau_fall_ps)
            verdict = judge(plot["time"], plot["v(out)"], plot["v(hit)"], plot["v(part)"], plot["i(vsense)"],
                            bench=self.bench, amplitude_a=0.0, tau_fall_ps=tau_fall_ps, clock=plot["v(clk)"])
            # the clock edge alone must leave the state as it was
            if verdict.upset:
                raise IntegrityError(f"{self.bench.where()}: the state flips without a strike")
            self.baselines[tau_fall_ps] = (np.asarray(plot["time"], dtype=float),
                                           np.asarray(plot["v(hit)"], dtype=float))
        return self.baselines[tau_fall_ps]

    def upsets(self, charge_fc, tau_fall_ps):
        """Whether a strike of this total charge upsets the cell."""
        amplitude = amplitude_of(charge_fc * 1e-15, self.bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12)
        return self.run(amplitude, tau_fall_ps).upset

    def first_strike(self, charge_fc, tau_fall_ps):
        """The deck text of a strike of this total charge, which the pool runs as the job's own deck."""
        amplitude = amplitude_of(charge_fc * 1e-15, self.bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12)
        return trial_text(self.template, self.bench, amplitude, tau_fall_ps)
