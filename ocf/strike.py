"""Strike decks and the upset rule"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocf import kit, pool, timing
from ocf.deck import PLACEHOLDER, fill, spice_number
from ocf.measure import MeasureError, value_at
from ocf.raw import read_raw

STEP_PS = 1
CHARGE_LIMIT_FC = 50.0
CHARGE_TOLERANCE = 0.01
LEVEL_FRACTION = 0.10
EXCURSION_FRACTION = 0.001
TRIAL_KEYS = ("AMP", "TAU_FALL", "STOP", "STEP")
# recovery of a run whose end is not settled, in settle windows, tried in turn
RECOVERY_EXTENSIONS = (4, 16)
STRIKE_MODULE = Path(__file__).resolve()


class IntegrityError(Exception):
    """A strike that breaks a rule guarding the method itself, which stops the command."""


class Unsettled(MeasureError):
    """A strike whose output has not reached a rail at the end of the run, or whose node disagrees with it."""


def total_charge(amplitude, tau_rise, tau_fall):
    """The whole charge of a double-exponential pulse, I0 (tau_fall - tau_rise)."""
    return amplitude * (tau_fall - tau_rise)


def window_charge(amplitude, tau_rise, tau_fall, window):
    """The charge the pulse delivers in its first window seconds."""
    return amplitude * (tau_fall * (1 - math.exp(-window / tau_fall)) - tau_rise * (1 - math.exp(-window / tau_rise)))


def amplitude_of(charge, tau_rise, tau_fall):
    return charge / (tau_fall - tau_rise)


def strike_netlist(cell, site, folder):
    """The cell's netlist with the struck terminal added to its ports, so that the deck can reach it."""
    text = kit.extract_cell(cell.name)
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(cell.name)}\s.*)$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise kit.KitError(f"{cell.name}: no single .subckt line to add the struck terminal to")
    text = pattern.sub(lambda m: f"{m.group(1)} {site.terminal}", text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.strike.{site.terminal}.sp"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


@dataclass(frozen=True)
class Bench:
    """One storage node of one cell at one corner, struck in one polarity from one stored state."""
    cell: object
    corner: object
    node: str
    polarity: str
    site: object
    # the netlist's text enters the cache key through the deck's files, so its path stays out of the key
    netlist: str = field(repr=False)
    stored: int = 1
    tau_rise_ps: float = 2.0

    @property
    def held_level(self):
        """The node's level before the strike: 1 for a 101 strike, 0 for a 010 strike."""
        return int(self.polarity == "101")

    @property
    def settle(self):
        return timing.settle_ps(self.corner, timing.loads_ff(self.cell.drive)[0])

    @property
    def strike_ps(self):
        return 1.5 * self.settle

    def stop_ps(self, tau_fall_ps, recovery=1):
        """The strike, five fall constants and the recovery, in settle windows."""
        return self.strike_ps + 5 * tau_fall_ps + recovery * self.settle

    def expected_output(self, stored):
        """The output's logic level while the cell stores stored, with the clock at its holding level."""
        if self.cell.kind == "clock-gate":
            # the gated clock shows the latch only while CLK is high
            return stored if self.cell.holding_clock(self.node) else 0
        return stored ^ int(self.cell.output_inverted)

    def waveforms(self):
        """The clock and data sources: write the stored state, hold it, then turn the data input over."""
        vdd, w, ramp = self.corner.vdd, self.settle, timing.FAST_RAMP_PS
        active = int(self.cell.active_edge == "rise")
        holding = self.cell.holding_clock(self.node)
        idle = 1 - active
        stored_data = self.stored
        # the clock opens the latch at w / 4; a latch that holds at the idle level closes again at w / 2, and the
        # data input turns over once the latch holds, a quarter of a settle window before the strike
        clock = [(0, idle), (w / 4, idle), (w / 4 + ramp, active)]
        turn = w / 2
        if holding == idle:
            clock += [(w / 2, active), (w / 2 + ramp, idle)]
            turn = 0.625 * w
        data = [(0, stored_data), (turn, stored_data), (turn + ramp, 1 - stored_data)]

        def text(points):
            return " ".join(f"{spice_number(t * 1e-12)} {spice_number(level * vdd)}" for t, level in points)
        return text(clock), text(data)

    def template(self, plan):
        cell, corner = self.cell, self.corner
        clock, data = self.waveforms()
        renamed = timing.held_ports(cell, cell.data, {cell.clock: "clk", cell.data: "d", cell.output: "out"})
        source, sink = ("hit", "vss") if self.polarity == "101" else ("vdd", "hit")
        return fill("strike", {
            **{key: f"<<{key}>>" for key in TRIAL_KEYS},
            "PLAN": plan,
            "CELL": cell.name,
            "NETLIST": self.netlist_name,
            "TEMP": spice_number(corner.temp),
            "VDD": spice_number(corner.vdd),
            "LOAD": spice_number(timing.loads_ff(cell.drive)[0] * 1e-15),
            "TAU_RISE": spice_number(self.tau_rise_ps * 1e-12),
            "STRIKE": spice_number(self.strike_ps * 1e-12),
            "CLOCK": clock,
            "DATA": data,
            "PORTS": f"{timing.instance_ports(cell.name, renamed)} hit",
            "SOURCE": source,
            "SINK": sink,
        })

    @property
    def netlist_name(self):
        # each struck terminal has its own netlist, named apart from the timing decks' cell.sp
        return f"strike_{self.site.terminal}.sp"

    def files(self):
        return (("model.pm", str(kit.model_card(self.corner.process))), (self.netlist_name, str(self.netlist)))

    def where(self):
        return f"{self.cell.name} at {self.corner.name}, node {self.node}, polarity {self.polarity}"


def trial_text(template, bench, amplitude_a, tau_fall_ps, step_ps=STEP_PS, recovery=1):
    values = {"AMP": spice_number(amplitude_a), "TAU_FALL": spice_number(tau_fall_ps * 1e-12),
              "STOP": spice_number(bench.stop_ps(tau_fall_ps, recovery) * 1e-12), "STEP": spice_number(step_ps * 1e-12)}
    return PLACEHOLDER.sub(lambda m: values[m.group(1)], template)


@dataclass(frozen=True)
class Verdict:
    upset: bool
    charge_fc: float
    points: int


def judge(t, out, hit, current, *, bench, amplitude_a, tau_fall_ps):
    """Whether one strike upset the cell, after the rules that guard the method."""
    vdd = bench.corner.vdd
    strike = bench.strike_ps * 1e-12
    where = bench.where()
    t, out, hit, current = (np.asarray(x, dtype=float) for x in (t, out, hit, current))

    # the state before the strike
    before = value_at(t, hit, strike)
    held = vdd * bench.held_level
    if abs(before - held) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{where}: the node is at {before:.3f} V before the strike, not at {held:.3f} V")
    expected = vdd * bench.expected_output(bench.stored)
    if abs(value_at(t, out, strike) - expected) > LEVEL_FRACTION * vdd:
        raise IntegrityError(f"{where}: the output is not at {expected:.3f} V before the strike")

    # the first excursion moves toward the opposite rail
    if amplitude_a > 0:
        after = t > strike
        moved = np.flatnonzero(np.abs(hit[after] - before) > EXCURSION_FRACTION * vdd)
        if not len(moved):
            raise IntegrityError(f"{where}: the node never moves by {EXCURSION_FRACTION:.1%} of VDD after the strike")
        step = hit[after][moved[0]] - before
        if (step > 0) == bool(bench.held_level):
            raise IntegrityError(f"{where}: first excursion {1e3 * step:+.1f} mV moves toward the rail "
                                 f"the node holds, not away from it")

        # the saved current against the closed form over the same window
        measured = float(np.trapezoid(current, t))
        closed = window_charge(amplitude_a, bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12, t[-1] - strike)
        if abs(measured - closed) > CHARGE_TOLERANCE * abs(closed):
            raise IntegrityError(f"{where}: integrated charge {measured * 1e15:.4g} fC differs from the closed "
                                 f"form {closed * 1e15:.4g} fC by more than {CHARGE_TOLERANCE:.0%}")

    # a cell still resolving at the end of the run has no state yet
    if min(abs(out[-1]), abs(out[-1] - vdd)) > LEVEL_FRACTION * vdd:
        raise Unsettled(f"{where}: the output is at {out[-1]:.3f} V at the end of the run, not yet at a rail")

    # upset: the state has flipped at the end, at the output and at the node
    out_flipped = abs(out[-1] - expected) > vdd / 2
    hit_flipped = abs(hit[-1] - held) > vdd / 2
    if out_flipped != hit_flipped:
        # the node can still be on its way where the output has settled
        raise Unsettled(f"{where}: at the end of the run the output has {'' if out_flipped else 'not '}flipped "
                        f"and the node has {'' if hit_flipped else 'not '}flipped ({out[-1]:.3f} V, {hit[-1]:.3f} V)")
    charge = total_charge(amplitude_a, bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12)
    return Verdict(out_flipped, charge * 1e15, len(t))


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

    def simulate(self, amplitude_a, tau_fall_ps, step_ps=STEP_PS, text=None, recovery=1):
        """The waveforms of one run; text is the pool's own deck, already run."""
        bench = self.bench
        deck_text = trial_text(self.template, bench, amplitude_a, tau_fall_ps, step_ps, recovery)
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

    def run(self, amplitude_a, tau_fall_ps, step_ps=STEP_PS, text=None):
        # a strike near the critical charge can leave the cell resolving for long, so an unsettled end runs
        # the same strike again with a longer recovery, a fixed number of times
        for recovery in (1,) + RECOVERY_EXTENSIONS:
            plot = self.simulate(amplitude_a, tau_fall_ps, step_ps, text if recovery == 1 else None, recovery)
            try:
                return judge(plot["time"], plot["v(out)"], plot["v(hit)"], plot["i(vsense)"], bench=self.bench,
                             amplitude_a=amplitude_a, tau_fall_ps=tau_fall_ps)
            except Unsettled as err:
                unsettled = err
        raise Unsettled(f"{unsettled} after {RECOVERY_EXTENSIONS[-1]} settle windows of recovery")

    def upsets(self, charge_fc, tau_fall_ps, step_ps=STEP_PS):
        """Whether a strike of this total charge upsets the cell."""
        amplitude = amplitude_of(charge_fc * 1e-15, self.bench.tau_rise_ps * 1e-12, tau_fall_ps * 1e-12)
        return self.run(amplitude, tau_fall_ps, step_ps).upset


def probe_text(bench, plan, tau_fall_ps):
    """The first run of every strike job: the bench storing 1, with no pulse."""
    probe = Bench(**{**bench.__dict__, "stored": 1})
    return trial_text(probe.template(plan), probe, 0.0, tau_fall_ps)


def stored_state(bench, plan, run_dir, tau_fall_ps, first_text):
    """The bench in the stored state where the node holds the polarity's level, from two runs without a pulse,
    with their ngspice CPU time and count."""
    vdd = bench.corner.vdd
    strike = bench.strike_ps * 1e-12
    levels = {}
    cpu_s = runs = 0
    for stored in (1, 0):
        striker = Striker(Bench(**{**bench.__dict__, "stored": stored}), plan, run_dir)
        plot = striker.simulate(0.0, tau_fall_ps, text=first_text if stored == 1 else None)
        levels[stored] = value_at(plot["time"], plot["v(hit)"], strike)
        output = value_at(plot["time"], plot["v(out)"], strike)
        expected = vdd * striker.bench.expected_output(stored)
        if abs(output - expected) > LEVEL_FRACTION * vdd:
            raise IntegrityError(f"{bench.where()}: storing {stored}, the output is at {output:.3f} V, "
                                 f"not at {expected:.3f} V")
        cpu_s += striker.cpu_s
        runs += striker.runs

    # the node must sit at opposite rails in the two states
    high = [stored for stored, level in levels.items() if level > (1 - LEVEL_FRACTION) * vdd]
    low = [stored for stored, level in levels.items() if level < LEVEL_FRACTION * vdd]
    if len(high) != 1 or len(low) != 1:
        raise IntegrityError(f"{bench.where()}: the node is at {levels[1]:.3f} V storing 1 and {levels[0]:.3f} V "
                             "storing 0, so no stored state gives it the polarity's level")
    stored = high[0] if bench.held_level else low[0]
    return Bench(**{**bench.__dict__, "stored": stored}), cpu_s, runs
