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
DATA_SLEW_PS = 20
CLOCK_SLEW_PS = 80
SHORT_PS = 1.0
PUSHOUT_MODULE = str(Path(__file__).resolve())
MEASURED = re.compile(r"^pushout (clk2q|final|away) ([-+0-9.eE]+)\s*$", re.M)
# ngspice reports a measure whose output never crosses as an error line, which here means no
# capture; a clock edge it cannot find, "trig(TRIG)", stays an error
MEASURE_FAILED = (r"measure\s+clk2q\s+trig\(TARG\)", r"measure\s+settled\s+when")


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
    out_falls = bool(new) == bool(cell.output_inverted)
    return old, new, ("fall" if out_falls else "rise"), late


def deck(cell, corner, netlist, table, offset_ps, label):
    """A deck that places the data edge offset_ps from the measured clock edge and times the output."""
    old, new, out_edge, late = _edges(cell, table)
    vdd = corner.vdd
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
    stop = clock_at + ramp_clock + max(0.0, offset_ps if late else -offset_ps) + ramp_data + settle

    rail = vdd if out_edge == "rise" else 0.0
    near = rail - NEAR_FRACTION * vdd if out_edge == "rise" else rail + NEAR_FRACTION * vdd
    idle, active = (0.0, vdd) if cell.active_edge == "rise" else (vdd, 0.0)
    text = fill("pushout", {
        "CELL": cell.name,
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(vdd),
        "LOAD": spice_number(timing.loads_ff(cell.drive)[0] * 1e-15),
        "CLOCK_IDLE": spice_number(idle),
        "CLOCK_ACTIVE": spice_number(active),
        "DATA_OLD": spice_number(old * vdd),
        "DATA_NEW": spice_number(new * vdd),
        "CLOCK_RAMP": spice_number(ramp_clock * 1e-12),
        "DATA_RAMP": spice_number(ramp_data * 1e-12),
        "FAST_RAMP": spice_number(timing.FAST_RAMP_PS * 1e-12),
        "SETTLE": spice_number(settle * 1e-12),
        "CLOCK_AT": spice_number(clock_at * 1e-12),
        "DATA_AT": spice_number(data_at * 1e-12),
        "LATE_AT": spice_number(late_at * 1e-12),
        "HALF": spice_number(vdd / 2),
        "NEAR": spice_number(near),
        "AWAY": "max" if out_edge == "fall" else "min",
        "WINDOW": spice_number((clock_at - ramp_clock / 2) * 1e-12),
        "CLOCK_EDGE": cell.active_edge,
        "OUT_EDGE": out_edge,
        "STOP": spice_number(stop * 1e-12),
        "RUN_STOP": spice_number((stop + 1) * 1e-12),
        "PORTS": timing.instance_ports(cell.name, {cell.clock: "clk", cell.data: "d", cell.output: "out"}),
        "STEP": spice_number(timing.STEP_PS * 1e-12),
    })
    return pool.Deck(name=f"{cell.name}/{corner.name}/pushout/{label}", text=text,
                     files=(("model.pm", str(timing.kit.model_card(corner.process))), ("cell.sp", str(netlist))),
                     measure=partial(read_measures, rail=rail, vdd=vdd, hold=late),
                     measure_modules=(PUSHOUT_MODULE,), expected_errors=MEASURE_FAILED)


def read_measures(run_dir, deck, *, rail, vdd, hold):
    """Clock-to-output in ps (None where the output never crosses), whether the output ends at the captured
    level, and for hold whether it left that level by more than the limit once it had reached it."""
    text = (Path(run_dir) / "ngspice.out").read_text(errors="replace")
    found = {}
    for name, value in MEASURED.findall(text):
        found[name] = float(value)
    missing = {"clk2q", "final", "away"} - set(found)
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(sorted(missing))}")
    delay = found["clk2q"] * 1e12 if found["clk2q"] > 0 else None
    disturbed = hold and found["away"] >= 0 and abs(found["away"] - rail) > DISTURB_FRACTION * vdd
    return {"delay_ps": delay, "final_v": found["final"], "captured": abs(found["final"] - rail) <= FINAL_FRACTION * vdd,
            "disturbed": bool(disturbed)}


def written_delays(lib_path, cell):
    """cell_rise and cell_fall at the check's clock slew and the least load."""
    arc = liberty.clock_arc(lib_path, liberty.read_pins(lib_path, cell), cell)
    if arc is None:
        raise PushoutError(f"{lib_path}: no arc from {cell.clock} to {cell.output}")
    delays = {}
    for name in ("cell_rise", "cell_fall"):
        table = arc.get_group(name)
        if table is None:
            raise PushoutError(f"{lib_path}: no {name} table")
        delays[name] = liberty.grid_value(table, CLOCK_SLEW_PS, timing.loads_ff(cell.drive)[0], f"{lib_path} {name}")
    return delays


def written_constraints(lib_path, cell):
    """Every constraint table of the data pin at the check's grid point, by table."""
    found = liberty.constraint_values(lib_path, liberty.read_pins(lib_path, cell), cell, DATA_SLEW_PS, CLOCK_SLEW_PS)
    values = {table: found[(table.timing_type(cell), table.group)] for table in constraints.TABLES
              if (table.timing_type(cell), table.group) in found}
    if not values:
        raise PushoutError(f"{lib_path}: {cell.name} has no constraint table")
    return values


def plan(cell, corner, lib_path, netlist):
    """Two decks per table, at the written value and SHORT_PS short of it, with the bound of each."""
    values, delays = written_constraints(lib_path, cell), written_delays(lib_path, cell)
    checks = []
    for table, value in sorted(values.items(), key=lambda item: (item[0].check, item[0].edge)):
        _, _, out_edge, _ = _edges(cell, table)
        bound = LIMIT * delays[f"cell_{out_edge}"]
        label = table.label(cell)
        checks.append((label, value, bound, deck(cell, corner, netlist, table, value, f"{label}_at"),
                       deck(cell, corner, netlist, table, value - SHORT_PS, f"{label}_short")))
    return checks


def judge(label, value, bound, at, short):
    """Problems of one table: at its value the output must capture within the bound, and 1 ps short it must not."""
    problems = []
    for result in (at, short):
        if result.error:
            problems.append(f"{label}: {result.name}: {result.error.splitlines()[0]}")
    if problems:
        return problems
    a, s = at.values, short.values
    if not _clean(a, bound):
        problems.append(f"{label}: at the written {value:g} ps the clock-to-output is {a['delay_ps']} ps "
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
            found = judge(label, value, bound, at, short)
            delay = at.values["delay_ps"] if at.values else None
            short_delay = short.values["delay_ps"] if short.values else None
            print(f"pushout: {unit}: {label} at {value:g} ps: clock-to-output {delay} ps, "
                  f"{SHORT_PS:g} ps short {short_delay} ps, bound {bound:.2f} ps: "
                  f"{'failed' if found else 'passed'}", file=out)
            if found:
                problems.setdefault(unit, []).extend(found)
    return problems
