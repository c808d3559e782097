"""Push-out at written setup and hold"""

import re
import sys
from functools import partial
from pathlib import Path

from ocf import constraints, liberty, pool, timing
from ocf.deck import fill, spice_number
from ocf.measure import MeasureError

LIMIT = 1.1
FINAL_FRACTION = 0.10
NEAR_FRACTION = 0.05
DISTURB_FRACTION = 0.10
LOW_FRACTION = 0.10
HIGH_FRACTION = 0.10
DATA_SLEW_PS = 20
CLOCK_SLEW_PS = 80
SHORT_PS = 1.0
PUSHOUT_MODULE = str(Path(__file__).resolve())
MEASURED = re.compile(r"^pushout (\w+) (\S+)\s*$", re.M)
DELAY_NAMES = ("delay", "final", "away")
GATE_NAMES = ("rise", "fall", "high", "peak")
# ngspice reports a measure whose output never crosses as an error line, which here means no
# capture; a clock or data edge it cannot find, "trig(TRIG)", stays an error
MEASURE_FAILED = (r"measure\s+delay\s+trig\(TARG\)", r"measure\s+settled\s+when")
GATE_MEASURE_FAILED = (r"measure\s+(rise|fall)\s+trig\(TARG\)", r"measure\s+reached\s+when")


class PushoutError(Exception):
    pass


def _edges(cell, table):
    """Data levels, captured output edge, and whether the data returns late, for one table."""
    if table.check == "setup":
        old = 0 if table.edge == "rise" else 1
        new, late = 1 - old, False
    else:
        new = 0 if table.edge == "rise" else 1
        old, late = 1 - new, True
    out_falls = bool(cell.stored(table.entry(cell), new)) == bool(cell.output_inverted)
    return old, new, ("fall" if out_falls else "rise"), late


def _times(cell, corner, offset_ps, late):
    """Clock edge, data edges and stop of one deck in ps, and for a clock gate the clock's fall."""
    settle = timing.settle_ps(corner, timing.loads_ff(cell.drive)[0])
    ramp_clock = CLOCK_SLEW_PS / 0.8
    ramp_data = DATA_SLEW_PS / 0.8

    # place the edges: for hold, the early edge a settle window before both the clock ramp and the late ramp
    early = settle + ramp_clock + ramp_data
    if late:
        early = max(early, settle + ramp_data - offset_ps)
    quiet = 3 * settle + 2 * timing.FAST_RAMP_PS
    clock_at = quiet + ramp_clock + ramp_data + (early if late else max(0.0, offset_ps))
    if late:
        data_at, late_at = clock_at - early, clock_at + offset_ps
    else:
        data_at, late_at = clock_at - offset_ps, clock_at + 1e12
    times = {"settle": settle, "clock": clock_at, "data": data_at, "late": late_at,
             "stop": clock_at + ramp_clock + max(0.0, offset_ps if late else -offset_ps) + ramp_data + settle}
    if cell.kind == "clock-gate":
        # the clock falls a settle window after the last data ramp and its own rise have ended
        last = max(ramp_clock / 2, (offset_ps if late else -offset_ps) + ramp_data / 2)
        times["fall"] = clock_at + last + settle + ramp_clock / 2
        times["stop"] = times["fall"] + ramp_clock / 2 + settle
    return times


def deck(cell, corner, netlist, table, offset_ps, label):
    """A deck that places the data edge offset_ps from the measured clock edge and times the output."""
    if cell.kind == "clock-gate":
        return _gate_deck(cell, corner, netlist, table, offset_ps, label)
    old, new, out_edge, late = _edges(cell, table)
    vdd = corner.vdd
    times = _times(cell, corner, offset_ps, late)
    ramp_clock = CLOCK_SLEW_PS / 0.8
    ramp_data = DATA_SLEW_PS / 0.8

    # time a flip-flop from its measured clock edge, a latch from the data edge that it lets through
    if cell.kind == "latch":
        trigger, trigger_edge, count = "d", "rise" if new else "fall", 1
        window = times["data"] - ramp_data / 2
    else:
        trigger, trigger_edge, count = "clk", cell.constraint_edge, 2
        window = times["clock"] - ramp_clock / 2

    # a latch's measured edge is its closing edge, so its clock starts at the open level
    idle, active = (0.0, vdd) if cell.constraint_edge == "rise" else (vdd, 0.0)
    rail = vdd if out_edge == "rise" else 0.0
    near = rail - NEAR_FRACTION * vdd if out_edge == "rise" else rail + NEAR_FRACTION * vdd
    text = fill("pushout", options=cell.deck_options(corner.name), values={
        **_common(cell, corner, table, old, new, times),
        "CLOCK_IDLE": spice_number(idle),
        "CLOCK_ACTIVE": spice_number(active),
        "NEAR": spice_number(near),
        "AWAY": "max" if out_edge == "fall" else "min",
        "WINDOW": spice_number(window * 1e-12),
        "TRIGGER": trigger,
        "TRIGGER_EDGE": trigger_edge,
        "TRIGGER_COUNT": str(count),
        "OUT_EDGE": out_edge,
    })
    return pool.Deck(name=f"{cell.name}/{corner.name}/pushout/{label}", text=text, files=_files(corner, netlist),
                     measure=partial(read_measures, rail=rail, vdd=vdd, hold=late),
                     measure_modules=(PUSHOUT_MODULE,), expected_errors=MEASURE_FAILED)


def _gate_deck(cell, corner, netlist, table, offset_ps, label):
    """A clock-gate deck: one pulse of the clock, with GCLK timed where enabled and watched where not."""
    old, new, _, late = _edges(cell, table)
    enabled = cell.stored(table.entry(cell), new)
    vdd = corner.vdd
    times = _times(cell, corner, offset_ps, late)
    ramp_clock = CLOCK_SLEW_PS / 0.8
    text = fill("pushout_gate", options=cell.deck_options(corner.name), values={
        **_common(cell, corner, table, old, new, times),
        "FALL_AT": spice_number(times["fall"] * 1e-12),
        "FALL_START": spice_number((times["fall"] - ramp_clock / 2) * 1e-12),
        "NEAR": spice_number((1 - NEAR_FRACTION) * vdd),
        "WINDOW": spice_number((times["clock"] - ramp_clock / 2) * 1e-12),
        "ENABLED": str(enabled),
    })
    return pool.Deck(name=f"{cell.name}/{corner.name}/pushout/{label}", text=text, files=_files(corner, netlist),
                     measure=partial(read_gate_measures, vdd=vdd, enabled=bool(enabled)),
                     measure_modules=(PUSHOUT_MODULE,), expected_errors=GATE_MEASURE_FAILED)


def _common(cell, corner, table, old, new, times):
    """The values that every push-out deck fills in the same way."""
    vdd = corner.vdd
    pin = table.data(cell)
    return {
        "CELL": cell.name,
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(vdd),
        "LOAD": spice_number(timing.loads_ff(cell.drive)[0] * 1e-15),
        "DATA_OLD": spice_number(old * vdd),
        "DATA_NEW": spice_number(new * vdd),
        "CLOCK_RAMP": spice_number(CLOCK_SLEW_PS / 0.8 * 1e-12),
        "DATA_RAMP": spice_number(DATA_SLEW_PS / 0.8 * 1e-12),
        "FAST_RAMP": spice_number(timing.FAST_RAMP_PS * 1e-12),
        "SETTLE": spice_number(times["settle"] * 1e-12),
        "CLOCK_AT": spice_number(times["clock"] * 1e-12),
        "DATA_AT": spice_number(times["data"] * 1e-12),
        "LATE_AT": spice_number(times["late"] * 1e-12),
        "HALF": spice_number(vdd / 2),
        "STOP": spice_number(times["stop"] * 1e-12),
        "RUN_STOP": spice_number((times["stop"] + 1) * 1e-12),
        "PORTS": timing.instance_ports(cell.name, timing.held_ports(
            cell, pin, {cell.clock: "clk", pin: "d", cell.output: "out"}, table.entry(cell).held)),
        "STEP": spice_number(timing.STEP_PS * 1e-12),
    }


def _files(corner, netlist):
    return (("model.pm", str(timing.kit.model_card(corner.process))), ("cell.sp", str(netlist)))


def _found(run_dir, names):
    """The echoed measures of one run by name, each present and a number."""
    text = (Path(run_dir) / "ngspice.out").read_text(errors="replace")
    found = {}
    for name, value in MEASURED.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"ngspice printed {name} as '{value}', not a number") from None
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(sorted(missing))}")
    return found


def _delay_ps(seconds):
    # the deck sets -1 before each measure, and a delay that is not positive timed the wrong edge
    return seconds * 1e12 if seconds > 0 else None


def read_measures(run_dir, deck, *, rail, vdd, hold):
    """Delay in ps (None where the output never crosses), whether the output ends at the captured
    level, and for hold whether it left that level by more than the limit once it had reached it."""
    found = _found(run_dir, DELAY_NAMES)
    delay = _delay_ps(found["delay"])
    disturbed = hold and found["away"] >= 0 and abs(found["away"] - rail) > DISTURB_FRACTION * vdd
    return {"delay_ps": delay, "final_v": found["final"], "captured": abs(found["final"] - rail) <= FINAL_FRACTION * vdd,
            "disturbed": bool(disturbed)}


def read_gate_measures(run_dir, deck, *, vdd, enabled):
    """Enabled, the GCLK rise and fall delays in ps and whether GCLK stayed high until the clock fell;
    disabled, the highest GCLK level after the measured clock edge and whether it stayed low."""
    found = _found(run_dir, GATE_NAMES)
    if enabled:
        return {"enabled": True, "rise_ps": _delay_ps(found["rise"]), "fall_ps": _delay_ps(found["fall"]),
                "high_v": found["high"] if found["high"] >= 0 else None,
                "held": found["high"] >= (1 - HIGH_FRACTION) * vdd}
    if found["peak"] < 0:
        raise MeasureError("ngspice printed no GCLK peak for the disabled gate")
    return {"enabled": False, "peak_v": found["peak"], "held": found["peak"] <= LOW_FRACTION * vdd}


def written_delays(lib_path, cell):
    """cell_rise and cell_fall that bound the check's delay, at its input slew and the least load.

    A flip-flop's come from the clock arc at the clock slew, a latch's from the D-to-Q arc at the data
    slew, and a clock gate's from its CLK-to-GCLK arcs at the clock slew."""
    pins = liberty.read_pins(lib_path, cell)
    load = timing.loads_ff(cell.drive)[0]

    # find the bounding arcs
    if cell.kind == "flip-flop":
        arc = liberty.clock_arc(lib_path, pins, cell)
        if arc is None:
            raise PushoutError(f"{lib_path}: no arc from {cell.clock} to {cell.output}")
        arcs, slew = {"cell_rise": arc, "cell_fall": arc}, CLOCK_SLEW_PS
    elif cell.kind == "latch":
        arc = liberty.output_arcs(lib_path, pins, cell).get((cell.data, "combinational"))
        if arc is None:
            raise PushoutError(f"{lib_path}: no combinational arc from {cell.data} to {cell.output}")
        arcs, slew = {"cell_rise": arc, "cell_fall": arc}, DATA_SLEW_PS
    else:
        found = liberty.output_arcs(lib_path, pins, cell)
        arcs, slew = {}, CLOCK_SLEW_PS
        for name, timing_type in (("cell_rise", "combinational_rise"), ("cell_fall", "combinational_fall")):
            arcs[name] = found.get((cell.clock, timing_type))
            if arcs[name] is None:
                raise PushoutError(f"{lib_path}: no {timing_type} arc from {cell.clock} to {cell.output}")

    # read each table at the grid point
    delays = {}
    for name, arc in arcs.items():
        tables = arc.get_groups(name)
        if len(tables) != 1:
            raise PushoutError(f"{lib_path}: {len(tables)} {name} tables, one expected")
        delays[name] = liberty.grid_value(tables[0], slew, load, f"{lib_path} {name}")
    return delays


def written_constraints(lib_path, cell):
    """Every constraint table of every constrained pin at the check's grid point, by table."""
    pins = liberty.read_pins(lib_path, cell)
    values = {}
    for entry in cell.constrained_pins:
        # a cell with one constrained pin reads it as the data pin, with the data pin's messages
        pin = entry.pin if len(cell.constrained_pins) > 1 else None
        found = liberty.constraint_values(lib_path, pins, cell, DATA_SLEW_PS, CLOCK_SLEW_PS, pin, cell.when(entry))
        for table in constraints.tables(cell):
            if table.entry(cell) == entry and (table.timing_type(cell), table.group) in found:
                values[table] = found[(table.timing_type(cell), table.group)]
    if not values:
        raise PushoutError(f"{lib_path}: {cell.name} has no constraint table")
    return values


def plan(cell, corner, lib_path, netlist):
    """Two decks per table, at the written value and SHORT_PS short of it, with the bound of each.

    The bound is a delay in ps, for an enabled clock gate the pair of GCLK rise and fall, and None for
    a disabled one, whose GCLK must stay low."""
    values, delays = written_constraints(lib_path, cell), written_delays(lib_path, cell)
    entries = list(cell.constrained_pins)
    checks = []
    for table, value in sorted(values.items(), key=lambda item: (entries.index(item[0].entry(cell)), item[0].check,
                                                                 item[0].edge)):
        _, new, out_edge, _ = _edges(cell, table)
        if cell.kind != "clock-gate":
            bound = LIMIT * delays[f"cell_{out_edge}"]
        elif cell.stored(table.entry(cell), new):
            bound = (LIMIT * delays["cell_rise"], LIMIT * delays["cell_fall"])
        else:
            bound = None
        label = table.label(cell)
        checks.append((label, value, bound, deck(cell, corner, netlist, table, value, f"{label}_at"),
                       deck(cell, corner, netlist, table, value - SHORT_PS, f"{label}_short")))
    return checks


def judge(label, value, bound, at, short, kind="flip-flop"):
    """Problems of one table: at its value the output must capture within the bound, and 1 ps short it must not."""
    problems = []
    for result in (at, short):
        if result.error:
            problems.append(f"{label}: {result.name}: {result.error.splitlines()[0]}")
    if problems:
        return problems
    if kind == "clock-gate":
        return _judge_gate(label, value, bound, at.values, short.values)
    a, s = at.values, short.values
    what = "data-to-output" if kind == "latch" else "clock-to-output"
    if not _clean(a, bound):
        problems.append(f"{label}: at the written {value:g} ps the {what} is {a['delay_ps']} ps "
                        f"(bound {bound:.2f} ps), output ends at {a['final_v']:.3f} V"
                        + (", disturbed after it settled" if a["disturbed"] else ""))
    if _clean(s, bound):
        problems.append(f"{label}: {SHORT_PS:g} ps short of {value:g} ps the output still captures in "
                        f"{s['delay_ps']:.2f} ps, within the bound {bound:.2f} ps, and stays put")
    return problems


def _clean(values, bound):
    """A capture at the right level, within the bound, and undisturbed."""
    return (values["captured"] and not values["disturbed"] and values["delay_ps"] is not None
            and values["delay_ps"] <= bound)


def _judge_gate(label, value, bound, a, s):
    problems = []

    # keep a disabled GCLK low
    if bound is None:
        if not a["held"]:
            problems.append(f"{label}: at the written {value:g} ps the disabled GCLK reaches {a['peak_v']:.3f} V, "
                            f"more than {LOW_FRACTION:g} of VDD")
        if s["held"]:
            problems.append(f"{label}: {SHORT_PS:g} ps short of {value:g} ps the disabled GCLK still stays low "
                            f"(peak {s['peak_v']:.3f} V)")
        return problems

    # time an enabled GCLK pulse
    rise_bound, fall_bound = bound
    if not _gate_clean(a, bound):
        high = "never near VDD" if a["high_v"] is None else f"lowest high level {a['high_v']:.3f} V"
        problems.append(f"{label}: at the written {value:g} ps GCLK rises in {a['rise_ps']} ps and falls in "
                        f"{a['fall_ps']} ps (bounds {rise_bound:.2f} and {fall_bound:.2f} ps), {high}")
    if _gate_clean(s, bound):
        problems.append(f"{label}: {SHORT_PS:g} ps short of {value:g} ps GCLK still rises in {s['rise_ps']:.2f} ps "
                        f"and falls in {s['fall_ps']:.2f} ps, within the bounds {rise_bound:.2f} and "
                        f"{fall_bound:.2f} ps, and stays high")
    return problems


def _gate_clean(values, bound):
    """An enabled gate's GCLK pulse: both edges within their bounds and the high level kept."""
    rise_bound, fall_bound = bound
    return (values["held"] and values["rise_ps"] is not None and values["rise_ps"] <= rise_bound
            and values["fall_ps"] is not None and values["fall_ps"] <= fall_bound)


def _summary(kind, bound, at, short):
    """One progress line's figures of a table."""
    a, s = at.values or {}, short.values or {}
    if kind != "clock-gate":
        what = "data-to-output" if kind == "latch" else "clock-to-output"
        return (f"{what} {a.get('delay_ps')} ps, {SHORT_PS:g} ps short {s.get('delay_ps')} ps, "
                f"bound {bound:.2f} ps")
    if bound is None:
        return (f"disabled GCLK peak {a.get('peak_v')} V, {SHORT_PS:g} ps short {s.get('peak_v')} V, "
                f"bound {LOW_FRACTION:g} of VDD")
    return (f"GCLK rise {a.get('rise_ps')} ps and fall {a.get('fall_ps')} ps, high {a.get('high_v')} V, "
            f"{SHORT_PS:g} ps short {s.get('rise_ps')} ps, {s.get('fall_ps')} ps and {s.get('high_v')} V, "
            f"bounds {bound[0]:.2f} and {bound[1]:.2f} ps")


def check(units, build, workers, out=sys.stderr):
    """Run every unit's push-out decks in one pool and return the problems by unit."""
    plans = []
    decks = []
    for cell, corner, lib_path, netlist in units:
        checks = plan(cell, corner, lib_path, netlist)
        plans.append((cell, corner, checks, len(decks)))
        for _, _, _, at_deck, short_deck in checks:
            decks += [at_deck, short_deck]
    results = pool.run(decks, workers=workers, cache_dir=Path(build) / "cache", run_root=Path(build) / "runs")
    problems = {}
    for cell, corner, checks, first in plans:
        unit = f"{cell.name} at {corner.name}"
        for index, (label, value, bound, _, _) in enumerate(checks):
            at, short = results[first + 2 * index], results[first + 2 * index + 1]
            found = judge(label, value, bound, at, short, cell.kind)
            print(f"pushout: {unit}: {label} at {value:g} ps: {_summary(cell.kind, bound, at, short)}: "
                  f"{'failed' if found else 'passed'}", file=out)
            if found:
                problems.setdefault(unit, []).extend(found)
    return problems
