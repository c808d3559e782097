"""Timed paths against ngspice"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from liberty.parser import parse_liberty

from ocf import deck, kit, liberty, pool, specs, timing
from ocf.measure import MeasureError, crossings, value_at
from ocf.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
PATH_DIR = ROOT / "paths"
STA_TEMPLATE = PATH_DIR / "sta.tcl"
PATHS_MODULE = Path(__file__).resolve()
CORNER_SPECS = (ROOT / "corners" / "reference.toml", ROOT / "corners" / "default.toml")
CELLS_FILE = ROOT / "cells.toml"

BOUND = 0.10
# the project's own bound on one stage's delay, loose enough for the tables' 5% and tight enough that a stage
# whose table is half or twice the cell fails, however small its share of the path
STAGE_BOUND = 0.25
HAND_SUM_BOUND = 0.001
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}
TIES = {"0": "vss", "1": "vdd"}
VERILOG_TIES = {"0": "1'b0", "1": "1'b1"}
SUPPLIES = ("VDD", "VSS")
RESERVED_NODES = {"0", "vdd", "vss", "gnd"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# an output must end its capture within this fraction of the supply of its rail
SETTLED_FRACTION = 0.1


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Endpoint:
    pin: str
    output: str


@dataclass(frozen=True)
class PathSpec:
    name: str
    source: str
    clock: str
    launch_edge: str
    half_period_ps: float
    clock_slew_ps: float
    data_slew_ps: float
    stages: tuple
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple
    endpoints: tuple

    @property
    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathError(f"{self.source}: no instance {name}")

    def net(self, pin):
        """The net on an instance pin written instance/pin."""
        name, _, port = pin.partition("/")
        nets = dict(self.instance(name).pins)
        if port not in nets:
            raise PathError(f"{self.source}: instance {name} has no pin {port} connected")
        return nets[port]

    def sinks(self, net):
        """Every instance pin on a net, as (instance, pin)."""
        return [(instance, pin) for instance in self.instances for pin, other in instance.pins if other == net]

    @property
    def ports(self):
        return (self.clock,) + tuple(name for name, _ in self.inputs) + tuple(name for name, _ in self.outputs)

    @property
    def nets(self):
        named = {net for instance in self.instances for _, net in instance.pins if net not in TIES}
        return sorted(named - set(self.ports))


# path specs

def _text(source, table, key, where=""):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise PathError(f"{source}: {where}key '{key}' must be a non-empty string")
    return value


def _positive(source, table, key, where=""):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{source}: {where}key '{key}' must be a positive number")
    return float(value)


def _capacitances(source, table, key):
    entries = table.get(key)
    if not isinstance(entries, dict) or not entries:
        raise PathError(f"{source}: [{key}] must name at least one net with its capacitance in fF")
    found = []
    for name, value in entries.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise PathError(f"{source}: [{key}] {name} must be a capacitance of zero or more fF")
        found.append((name, float(value)))
    return tuple(found)


def _instances(source, data):
    tables = data.get("instance")
    if not isinstance(tables, list) or not tables:
        raise PathError(f"{source}: no [[instance]] table")
    instances = []
    for index, table in enumerate(tables):
        where = f"instance {index + 1}, "
        if not isinstance(table, dict):
            raise PathError(f"{source}: instance {index + 1} is not a table")
        unknown = set(table) - {"name", "cell", "pins"}
        if unknown:
            raise PathError(f"{source}: {where}unknown key '{sorted(unknown)[0]}'")
        name = _text(source, table, "name", where)
        pins = table.get("pins")
        if not isinstance(pins, dict) or not pins or not all(isinstance(v, str) and v for v in pins.values()):
            raise PathError(f"{source}: {where}key 'pins' must map each pin to a net, \"0\" or \"1\"")
        instances.append(Instance(name, _text(source, table, "cell", where), tuple(sorted(pins.items()))))
    return tuple(instances)


def _endpoints(source, data):
    tables = data.get("endpoint")
    if not isinstance(tables, list) or not tables:
        raise PathError(f"{source}: no [[endpoint]] table")
    endpoints = []
    for index, table in enumerate(tables):
        where = f"endpoint {index + 1}, "
        if not isinstance(table, dict) or set(table) != {"pin", "output"}:
            raise PathError(f"{source}: {where}must have the keys 'pin' and 'output' alone")
        endpoints.append(Endpoint(_text(source, table, "pin", where), _text(source, table, "output", where)))
    return tuple(endpoints)


KEYS = {"name", "clock", "launch_edge", "half_period_ps", "clock_slew_ps", "data_slew_ps", "stages", "inputs",
        "outputs", "wires", "instance", "endpoint"}


def read_path(path):
    """A path spec: its netlist of written cells, wire capacitances, input levels, stages and endpoints."""
    source = Path(path)
    try:
        data = tomllib.loads(source.read_text())
    except FileNotFoundError:
        raise PathError(f"{source}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise PathError(f"{source}: not valid TOML ({err})") from None
    unknown = set(data) - KEYS
    if unknown:
        raise PathError(f"{source}: unknown key '{sorted(unknown)[0]}'")

    # read the keys
    name = _text(source, data, "name")
    if not NAME.fullmatch(name):
        raise PathError(f"{source}: key 'name' must be letters, digits and _")
    launch_edge = data.get("launch_edge")
    if launch_edge not in EDGES:
        raise PathError(f"{source}: key 'launch_edge' must be rise or fall")
    stages = data.get("stages")
    if not isinstance(stages, list) or not stages or not all(isinstance(s, str) for s in stages):
        raise PathError(f"{source}: key 'stages' must list the instance pins of the path, as instance/pin")
    inputs = data.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise PathError(f"{source}: [inputs] must give each data input its level at every launch edge")
    cycles = {len(levels) if isinstance(levels, list) else 0 for levels in inputs.values()}
    if len(cycles) != 1 or min(cycles) < 3:
        raise PathError(f"{source}: [inputs] must give every data input the same number of levels, three or more")
    for port, levels in inputs.items():
        if not all(level in (0, 1) and not isinstance(level, bool) for level in levels):
            raise PathError(f"{source}: [inputs] {port} must list levels 0 and 1")
    spec = PathSpec(
        name=name, source=str(source), clock=_text(source, data, "clock"), launch_edge=launch_edge,
        half_period_ps=_positive(source, data, "half_period_ps"),
        clock_slew_ps=_positive(source, data, "clock_slew_ps"), data_slew_ps=_positive(source, data, "data_slew_ps"),
        stages=tuple(stages), inputs=tuple((port, tuple(levels)) for port, levels in inputs.items()),
        outputs=_capacitances(source, data, "outputs"), wires=_capacitances(source, data, "wires"),
        instances=_instances(source, data), endpoints=_endpoints(source, data))
    _check_connections(spec)
    return spec


def _check_connections(spec):
    source = spec.source

    # check names, which become Verilog and SPICE identifiers
    names = [instance.name for instance in spec.instances] + list(spec.ports) + spec.nets
    for name in names:
        if not NAME.fullmatch(name) or name.lower() in RESERVED_NODES:
            raise PathError(f"{source}: '{name}' cannot name an instance, port or net")
    lowered = {}
    for name in set(spec.ports) | set(spec.nets):
        if name.lower() in lowered:
            raise PathError(f"{source}: nets '{name}' and '{lowered[name.lower()]}' differ only in case")
        lowered[name.lower()] = name
    if len({instance.name for instance in spec.instances}) != len(spec.instances):
        raise PathError(f"{source}: an instance name repeats")
    if len(set(spec.ports)) != len(spec.ports):
        raise PathError(f"{source}: a port is named twice among clock, inputs and outputs")

    # check that every port and wire is used
    used = {net for instance in spec.instances for _, net in instance.pins}
    for port in spec.ports:
        if port not in used:
            raise PathError(f"{source}: port {port} is connected to no instance")
    for net, _ in spec.wires:
        if net not in spec.nets:
            raise PathError(f"{source}: [wires] {net} is not an internal net of the instances")

    # check the stages and endpoints name connected pins
    for pin in spec.stages + tuple(e.pin for e in spec.endpoints) + tuple(e.output for e in spec.endpoints):
        if pin.count("/") != 1:
            raise PathError(f"{source}: '{pin}' must be written instance/pin")
        if spec.net(pin) in TIES:
            raise PathError(f"{source}: {pin} is tied, it cannot be timed")
    for endpoint in spec.endpoints:
        if spec.net(endpoint.pin) != spec.net(spec.stages[-1]):
            raise PathError(f"{source}: endpoint {endpoint.pin} is not on the net of the last stage {spec.stages[-1]}")


def read_paths(paths):
    specs_read = [read_path(path) for path in paths]
    seen = {}
    for spec in specs_read:
        if spec.name in seen:
            raise PathError(f"{spec.source}: path name {spec.name} repeats that of {seen[spec.name]}")
        seen[spec.name] = spec.source
    if not specs_read:
        raise PathError("no path specs given")
    return specs_read


def default_paths():
    return sorted(PATH_DIR.glob("*.toml"))


# netlists

def verilog_text(spec):
    """The path as a structural Verilog module of the written cells."""
    inputs = [spec.clock] + [port for port, _ in spec.inputs]
    outputs = [port for port, _ in spec.outputs]
    lines = [f"module {spec.name} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    if spec.nets:
        lines.append(f"  wire {', '.join(spec.nets)};")
    for instance in spec.instances:
        connections = ", ".join(f".{pin}({VERILOG_TIES.get(net, net)})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def node(net):
    return TIES.get(net, net.lower())


def instance_lines(spec):
    """One SPICE instance line per cell, its nodes in the kit's port order; a port left open is an error."""
    lines = []
    for instance in spec.instances:
        ports = kit.cell_ports(instance.cell)
        pins = dict(instance.pins)
        unknown = set(pins) - set(ports)
        if unknown:
            raise PathError(f"{spec.source}: {instance.cell} has no port {', '.join(sorted(unknown))}")
        floating = [port for port in ports if port not in pins and port not in SUPPLIES]
        if floating:
            raise PathError(f"{spec.source}: port {', '.join(floating)} of {instance.name} would float")
        nodes = [port.lower() if port in SUPPLIES else node(pins[port]) for port in ports]
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    return lines


def cells_text(spec):
    return "".join(kit.extract_cell(cell) for cell in spec.cells)


def library_cells(lib_path):
    try:
        text = Path(lib_path).read_text()
    except OSError as err:
        raise PathError(f"{lib_path}: the corner's library cannot be read ({err.strerror})") from None
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", text, re.M))


def check_cells(spec, lib_path, corner_name):
    """Every cell of the path in the corner's library, else an error naming the cell and corner."""
    present = library_cells(lib_path)
    missing = [cell for cell in spec.cells if cell not in present]
    if missing:
        raise PathError(f"path {spec.name}: {', '.join(missing)} is not in the library of {corner_name} ({lib_path})")


# stimulus and the ngspice deck

def full_ramp_ps(slew_ps, thresholds, edge):
    """The 0-100% time of a straight ramp whose slew between the library's thresholds is slew_ps."""
    low, high = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if edge == "rise"
                 else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    return slew_ps * 100 / (high - low)


def threshold(thresholds, edge, kind):
    if kind == "input":
        return thresholds.input_rise if edge == "rise" else thresholds.input_fall
    return thresholds.output_rise if edge == "rise" else thresholds.output_fall


def schedule(spec):
    """Times in ps of the clock's threshold crossings, the launch and capture edges, the data changes and the stop."""
    half = spec.half_period_ps
    cycles = len(spec.inputs[0][1])

    # the clock idles low for a half period, so the gate's latch settles before the first edge
    first = half if spec.launch_edge == "rise" else 2 * half
    launches = [first + 2 * half * k for k in range(cycles)]
    captures = [t + half for t in launches]
    changes = [t - half / 2 for t in launches]
    stop = launches[-1] + 2 * half

    # the clock runs on to the last capture edge
    rises = [half + 2 * half * k for k in range(cycles + 1) if half + 2 * half * k < stop]
    falls = [t + half for t in rises if t + half < stop]
    return {"rises": rises, "falls": falls, "launches": launches, "captures": captures, "changes": changes,
            "stop": stop}


def _pwl(points):
    return " ".join(f"{deck.spice_number(t * 1e-12)} {deck.spice_number(v)}" for t, v in points)


def _ramp(t_cross, start, end, ramp, pct):
    """The two corners of a ramp from start to end whose pct crossing lies at t_cross."""
    begin = t_cross - ramp * pct / 100
    return [(begin, start), (begin + ramp, end)]


def sources(spec, vdd, thresholds):
    """PWL sources of the clock and data inputs, each ramp placed so that its input threshold falls on time."""
    times = schedule(spec)
    lines = []
    rise_ramp = full_ramp_ps(spec.clock_slew_ps, thresholds, "rise")
    fall_ramp = full_ramp_ps(spec.clock_slew_ps, thresholds, "fall")
    points = [(0.0, 0.0)]
    for index, rise in enumerate(times["rises"]):
        points += _ramp(rise, 0.0, vdd, rise_ramp, thresholds.input_rise)
        if index < len(times["falls"]):
            points += _ramp(times["falls"][index], vdd, 0.0, fall_ramp, 100 - thresholds.input_fall)
    lines.append(f"v{node(spec.clock)} {node(spec.clock)} 0 pwl({_pwl(points)})")

    for port, levels in spec.inputs:
        points = [(0.0, vdd * levels[0])]
        for change, before, after in zip(times["changes"][1:], levels, levels[1:]):
            if before == after:
                continue
            edge = "rise" if after else "fall"
            ramp = full_ramp_ps(spec.data_slew_ps, thresholds, edge)
            pct = thresholds.input_rise if after else 100 - thresholds.input_fall
            points += _ramp(change, vdd * before, vdd * after, ramp, pct)
        lines.append(f"v{node(port)} {node(port)} 0 pwl({_pwl(points)})")
    return lines


def capacitor_lines(spec):
    lines = [f"cw_{net.lower()} {node(net)} 0 {deck.spice_number(ff * 1e-15)}" for net, ff in spec.wires]
    lines += [f"cl_{port.lower()} {node(port)} 0 {deck.spice_number(ff * 1e-15)}" for port, ff in spec.outputs]
    return lines


def watched(spec):
    """The nets whose crossings are measured: the clock, every stage and endpoint, and the capture outputs."""
    nets = [spec.clock]
    for pin in spec.stages + tuple(e.pin for e in spec.endpoints) + tuple(e.output for e in spec.endpoints):
        if spec.net(pin) not in nets:
            nets.append(spec.net(pin))
    return nets


def path_options(spec, cells, corner_name):
    """The ngspice options that the path's cells set for their decks at a corner, which its own deck sets too;
    two cells that set one option to different values are an error."""
    settings = {}
    for name in spec.cells:
        cell = cells.get(name)
        for item in (cell.deck_options(corner_name).split() if cell else ()):
            option, value = item.split("=", 1)
            if settings.setdefault(option, value) != value:
                raise PathError(f"{spec.source}: its cells set {option} to {settings[option]} and {value} at "
                                f"{corner_name}")
    return " ".join(f"{option}={value}" for option, value in sorted(settings.items()))


def spice_deck(spec, corner, thresholds, cells_file, options=""):
    """The ngspice deck of the path at a corner, measured by measure_path."""
    times = schedule(spec)
    vectors = " ".join(f"v({node(net)})" for net in watched(spec))
    text = deck.fill("path", options=options, values={
        "PATH": spec.name,
        "CORNER": corner.name,
        "TEMP": deck.spice_number(corner.temp),
        "VDD": deck.spice_number(corner.vdd),
        "SOURCES": "\n".join(sources(spec, corner.vdd, thresholds)),
        "INSTANCES": "\n".join(instance_lines(spec)),
        "CAPACITORS": "\n".join(capacitor_lines(spec)),
        "VECTORS": vectors,
        # the step control of the clock-to-output decks, so the paths see the cells as the tables do
        **timing.step_control(timing.TRUNCATION_TOLERANCE),
        "STOP": deck.spice_number(times["stop"] * 1e-12),
    })
    plan = {
        "clock": node(spec.clock), "launch_edge": spec.launch_edge, "vdd": corner.vdd,
        "launches": times["launches"], "captures": times["captures"], "stop": times["stop"],
        "stages": [(pin, node(spec.net(pin))) for pin in spec.stages],
        "endpoints": [(e.pin, node(spec.net(e.pin)), node(spec.net(e.output))) for e in spec.endpoints],
        "thresholds": {edge: {kind: threshold(thresholds, edge, kind) for kind in ("input", "output")}
                       for edge in EDGES},
    }
    return pool.Deck(name=f"paths/{corner.name}/{spec.name}", text=text,
                     files=(("model.pm", str(kit.model_card(corner.process))), ("cells.sp", str(cells_file))),
                     measure=partial(measure_path, plan=plan), measure_modules=(str(PATHS_MODULE),))


# ngspice measurement

def only_crossing(t, v, vdd, levels, after, before, what):
    """The one threshold crossing of a net inside a window, as (edge, time); none or several is an error."""
    found = []
    for edge in EDGES:
        for when in crossings(t, v, vdd * levels[edge] / 100, edge, after, before, interpolation="cubic"):
            found.append((float(when), edge))
    if len(found) != 1:
        listed = ", ".join(f"{edge} at {when * 1e12:.1f} ps" for when, edge in sorted(found)) or "none"
        raise MeasureError(f"{what}: one crossing expected between {after * 1e12:.1f} and {before * 1e12:.1f} ps, "
                           f"found {listed}")
    when, edge = found[0]
    return edge, when


def measure_path(run_dir, deck_, *, plan):
    plots = read_raw(Path(run_dir) / "path.raw")
    if len(plots) != 1:
        raise MeasureError(f"{len(plots)} plots in path.raw, one expected")
    plot = plots[0]
    t = plot["time"]
    vdd = plan["vdd"]
    if t[-1] < plan["stop"] * 1e-12 * (1 - 1e-9):
        raise MeasureError(f"run ends at {t[-1] * 1e12:.1f} ps, before its stop at {plan['stop']:.1f} ps")
    outputs = {edge: plan["thresholds"][edge]["output"] for edge in EDGES}
    clock_level = vdd * plan["thresholds"][plan["launch_edge"]]["input"] / 100
    capture_edge = "fall" if plan["launch_edge"] == "rise" else "rise"
    capture_level = vdd * plan["thresholds"][capture_edge]["input"] / 100

    cycles = []
    for index, (launch, capture) in enumerate(zip(plan["launches"], plan["captures"])):
        if index == 0:
            continue
        where = f"cycle {index + 1}"

        # time the launch and capture edges where the clock crosses its threshold
        clock = plot[f"v({plan['clock']})"]
        window = plan["launches"][1] - plan["launches"][0]
        t_launch = _clock_crossing(t, clock, clock_level, plan["launch_edge"], launch, window, where)
        t_capture = _clock_crossing(t, clock, capture_level, capture_edge, capture, window, where)

        # each stage and endpoint switches once between the launch and the capture edge
        stages = {}
        for pin, net in plan["stages"]:
            edge, when = only_crossing(t, plot[f"v({net})"], vdd, outputs, t_launch, t_capture, f"{where}, {pin}")
            stages[pin] = {"edge": edge, "arrival_ps": (when - t_launch) * 1e12}
        endpoints = {}
        for pin, net, output in plan["endpoints"]:
            edge, when = only_crossing(t, plot[f"v({net})"], vdd, outputs, t_launch, t_capture, f"{where}, {pin}")

            # the capturing flop takes the new level, settled before the next launch
            end = min(t_capture + (t_capture - t_launch), float(t[-1]))
            out = plot[f"v({output})"]
            out_edge, _ = only_crossing(t, out, vdd, outputs, t_capture, end, f"{where}, capture at {output}")
            target = vdd if out_edge == "rise" else 0.0
            level = value_at(t, out, end)
            if abs(level - target) > SETTLED_FRACTION * vdd:
                raise MeasureError(f"{where}: {output} at {level:.3f} V at the next launch, not settled at {target:g} V")
            endpoints[pin] = {"edge": edge, "arrival_ps": (when - t_launch) * 1e12, "captured": out_edge}
        cycles.append({"cycle": index + 1, "launch_ps": t_launch * 1e12, "stages": stages, "endpoints": endpoints})
    return {"cycles": cycles}


def _clock_crossing(t, clock, level, edge, nominal_ps, window_ps, where):
    # the clock is a ramp between samples, so its crossing is read on a straight line
    half = window_ps / 4 * 1e-12
    found = crossings(t, clock, level, edge, nominal_ps * 1e-12 - half, nominal_ps * 1e-12 + half)
    if len(found) != 1:
        raise MeasureError(f"{where}: the clock crosses {level:.3f} V on its {edge} {len(found)} times "
                           f"near {nominal_ps:.1f} ps")
    return float(found[0])


# OpenSTA

def _fill(template, values):
    text = Path(template).read_text()
    wanted = set(deck.PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise PathError(f"{template}: placeholders {sorted(wanted)} differ from the values {sorted(values)}")
    return deck.PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def sta_script(spec, corner_name, lib_path, verilog_path):
    loads = [f"set_load {ff:g} [get_nets {net}]" for net, ff in spec.wires]
    loads += [f"set_load {ff:g} [get_ports {port}]" for port, ff in spec.outputs]
    return _fill(STA_TEMPLATE, {
        "PATH": spec.name,
        "CORNER": corner_name,
        "LIBRARY": Path(lib_path).resolve(),
        "VERILOG": Path(verilog_path).resolve(),
        "MODULE": spec.name,
        "CLOCK": spec.clock,
        "PERIOD": f"{2 * spec.half_period_ps:g}",
        "HALF_PERIOD": f"{spec.half_period_ps:g}",
        "CLOCK_SLEW": f"{spec.clock_slew_ps:g}",
        "INPUT_TRANSITIONS": "\n".join(f"set_input_transition {spec.data_slew_ps:g} [get_ports {port}]"
                                       for port, _ in spec.inputs),
        "LOADS": "\n".join(loads),
        "ENDPOINTS": " ".join(e.pin for e in spec.endpoints),
        "STAGES": " ".join(spec.stages),
    })


def run_sta(script_path, log_path):
    """Run OpenSTA on a script and keep its output in log_path; a missing tool or a failed exit is an error."""
    if not shutil.which("sta"):
        raise PathError("OpenSTA (sta) is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-no_splash", Path(script_path).name], cwd=Path(script_path).parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout
    Path(log_path).write_text(output)
    if result.returncode != 0:
        raise PathError(f"{log_path}: sta exited {result.returncode}")
    return output


@dataclass(frozen=True)
class Row:
    pin: str
    edge: str
    cell: str
    delay: float
    time: float
    slew: float | None
    cap: float | None


@dataclass(frozen=True)
class Report:
    kind: str
    pin: str
    edge: str
    clock_edge: str | None
    clock_time: float | None
    rows: tuple
    arrival: float | None
    slack: float | None


COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
PIN_ROW = re.compile(r"^([\^v])\s+(\S+)\s+\(([A-Za-z0-9_]+)\)$")
CLOCK_ROW = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
PLAIN_ROWS = {"clock source latency", "clock network delay (propagated)", "clock network delay (ideal)",
              "time given to startpoint", "clock reconvergence pessimism", "library setup time",
              "data required time", "data arrival time", "time borrowed from endpoint", "clock uncertainty",
              "output external delay", "input external delay"}
HEAD_ROWS = ("Startpoint:", "Endpoint:", "Path Group:", "Path Type:")
SECTION = re.compile(r"^ocf-section (check|arrival) (\S+) (rise|fall)$")


def read_report(path):
    """The sections of an OpenSTA log written by run_sta."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise PathError(f"{path}: no OpenSTA report ({err.strerror})") from None
    return parse_sta(text, str(path))


def parse_sta(text, where="sta report"):
    """Every section of the script's output by (kind, pin, edge); a stray, garbled or warning line is an error."""
    lines = text.splitlines()
    sections = {}
    index = 0
    done = False
    while index < len(lines):
        line = lines[index]
        if re.search(r"\b(warning|error)\b", line, re.I):
            raise PathError(f"{where}, line {index + 1}: OpenSTA reports '{line.strip()}'")
        match = SECTION.match(line)
        if match:
            end = index + 1
            while end < len(lines) and lines[end] != "ocf-end":
                if SECTION.match(lines[end]):
                    break
                end += 1
            if end >= len(lines) or lines[end] != "ocf-end":
                raise PathError(f"{where}, line {index + 1}: section '{line}' has no end")
            key = match.groups()
            if key in sections:
                raise PathError(f"{where}, line {index + 1}: section '{line}' repeats")
            sections[key] = _section(lines[index + 1:end], index + 2, key, where)
            index = end + 1
            continue
        if line == "ocf-done":
            done = True
        elif line.strip():
            raise PathError(f"{where}, line {index + 1}: cannot read '{line.strip()}' outside a section")
        index += 1
    if not done:
        raise PathError(f"{where}: the report ends before the script's last line, it is cut short")
    return sections


def _section(lines, first, key, where):
    kind, pin, edge = key
    for number, line in enumerate(lines, first):
        if re.search(r"\b(warning|error)\b", line, re.I):
            raise PathError(f"{where}, line {number}: OpenSTA reports '{line.strip()}'")
    body = [(number, line) for number, line in enumerate(lines, first) if line.strip()]
    if not body or (len(body) == 1 and body[0][1].strip() == "No paths found."):
        return None

    # read the head of a check, then the column layout
    position = 0
    if kind == "check":
        for label in HEAD_ROWS:
            if position >= len(body) or not body[position][1].startswith(label):
                number = body[min(position, len(body) - 1)][0]
                raise PathError(f"{where}, line {number}: '{label}' expected in the check of {pin} {edge}")
            position += 1
    if position >= len(body) or not COLUMNS.match(body[position][1]):
        number = body[min(position, len(body) - 1)][0]
        raise PathError(f"{where}, line {number}: the column heads of the report of {pin} {edge} are missing")
    position += 1

    # read the rows of the arrival, then those of the required time
    rows = []
    clock_edge = clock_time = arrival = slack = None
    arriving = True
    for number, line in body[position:]:
        if re.fullmatch(r"-+", line.strip()):
            continue
        values, description = _columns(line, number, where)
        delay, time_ = values[2], values[3]
        clock = CLOCK_ROW.match(description)
        pin_row = PIN_ROW.match(description)
        if description.startswith("slack ("):
            if not re.fullmatch(r"slack \((MET|VIOLATED)\)", description) or time_ is None:
                raise PathError(f"{where}, line {number}: cannot read '{line.strip()}'")
            slack = time_
        elif clock:
            if time_ is None:
                raise PathError(f"{where}, line {number}: a clock edge without its time")
            if arriving and clock_edge is None:
                clock_edge, clock_time = clock.group(2), time_
        elif pin_row:
            if time_ is None or delay is None:
                raise PathError(f"{where}, line {number}: a pin row without its delay and time")
            if arriving:
                rows.append(Row(pin_row.group(2), MARKS[pin_row.group(1)], pin_row.group(3), delay, time_,
                                values[1], values[0]))
        elif description in PLAIN_ROWS:
            if time_ is None:
                raise PathError(f"{where}, line {number}: '{description}' without its time")
            if description == "data arrival time" and arriving:
                arrival = time_
                arriving = False
        else:
            raise PathError(f"{where}, line {number}: cannot read '{line.strip()}'")

    # check the section holds what its kind needs
    if clock_edge is None or not rows:
        raise PathError(f"{where}: the report of {pin} {edge} has no launching clock edge or no pin rows")
    if rows[-1].pin != pin or rows[-1].edge != edge:
        raise PathError(f"{where}: the report of {pin} {edge} ends at {rows[-1].pin} {rows[-1].edge}")
    if kind == "check" and (arrival is None or slack is None):
        raise PathError(f"{where}: the check of {pin} {edge} lacks its data arrival time or its slack")
    return Report(kind, pin, edge, clock_edge, clock_time, tuple(rows), arrival, slack)


NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


def _columns(line, number, where):
    """Cap, slew, delay and time of a report row, None where blank, and its description.

    The numbers are read as words from the left, because a wide one spills out of its column."""
    words = line.split()
    count = 0
    while count < len(words) and NUMBER.fullmatch(words[count]):
        count += 1
    if count > 4:
        raise PathError(f"{where}, line {number}: cannot read '{line.strip()}'")
    values = [None] * (4 - count) + [float(word) for word in words[:count]]
    return values, " ".join(words[count:])


def sta_arrival(sections, spec, pin, edge, kind="arrival"):
    """The arrival in ps from the launching clock edge at a pin and edge, and its report."""
    if (kind, pin, edge) not in sections:
        raise PathError(f"path {spec.name}: OpenSTA's report has no {kind} section of {pin} {edge}")
    report = sections[(kind, pin, edge)]
    if report is None:
        raise PathError(f"path {spec.name}: OpenSTA found no path to {pin} {edge}")
    if report.clock_edge != spec.launch_edge:
        raise PathError(f"path {spec.name}: OpenSTA times {pin} {edge} from the clock's {report.clock_edge} edge, "
                        f"the path launches on its {spec.launch_edge} edge")
    arrival = report.arrival if kind == "check" else report.rows[-1].time
    return arrival - report.clock_time, report


# comparison and gate

def relative_error(sta, spice):
    if not spice > 0:
        raise PathError(f"ngspice arrival {spice:g} ps is not positive, no relative error")
    return (sta - spice) / spice


def gate(rows, bound=BOUND):
    """The row of the worst relative error and whether every row lies within the bound."""
    if not rows:
        raise PathError("no endpoint arrivals to judge")
    worst = None
    for row in rows:
        error = abs(row["sta_ps"] - row["spice_ps"])
        if not row["spice_ps"] > 0 or not math.isfinite(error):
            raise PathError(f"{row.get('pin', 'a row')}: arrivals {row['sta_ps']} and {row['spice_ps']} ps "
                            "cannot be compared")
        if worst is None or error / row["spice_ps"] > abs(worst["sta_ps"] - worst["spice_ps"]) / worst["spice_ps"]:
            worst = row
    # compared as a difference, so that exactly the bound passes
    passed = all(abs(row["sta_ps"] - row["spice_ps"]) <= bound * row["spice_ps"] for row in rows)
    return worst, passed


def compare(spec, measured, sections, lib_path):
    """Endpoint and stage rows of STA against ngspice for every measured cycle, with the sum of the
    Liberty tables along the stages that ngspice saw switch."""
    endpoints = []
    stages = []
    cells = library_groups(lib_path)
    for cycle in measured["cycles"]:
        liberty_sum = hand_sum(spec, lib_path, [cycle["stages"][pin]["edge"] for pin in spec.stages], cells)[-1]
        previous_spice = previous_sta = 0.0
        for pin in spec.stages:
            found = cycle["stages"][pin]
            sta, _ = sta_arrival(sections, spec, pin, found["edge"])
            stages.append({"path": spec.name, "cycle": cycle["cycle"], "pin": pin, "edge": found["edge"],
                           "spice_ps": found["arrival_ps"], "sta_ps": sta,
                           "error": relative_error(sta, found["arrival_ps"]),
                           "spice_stage_ps": found["arrival_ps"] - previous_spice,
                           "sta_stage_ps": sta - previous_sta,
                           "stage_error": relative_error(sta - previous_sta, found["arrival_ps"] - previous_spice)})
            previous_spice, previous_sta = found["arrival_ps"], sta
        for endpoint in spec.endpoints:
            found = cycle["endpoints"][endpoint.pin]
            sta, report = sta_arrival(sections, spec, endpoint.pin, found["edge"], "check")
            endpoints.append({"path": spec.name, "cycle": cycle["cycle"], "pin": endpoint.pin, "edge": found["edge"],
                              "spice_ps": found["arrival_ps"], "sta_ps": sta,
                              "error": relative_error(sta, found["arrival_ps"]), "slack_ps": report.slack,
                              "liberty_ps": liberty_sum["arrival_ps"]})
            if liberty_sum["edge"] != found["edge"]:
                raise PathError(f"path {spec.name}: the last stage switches on {liberty_sum['edge']}, "
                                f"the endpoint {endpoint.pin} on {found['edge']}")

    # both edges of every endpoint are judged
    for endpoint in spec.endpoints:
        seen = {row["edge"] for row in endpoints if row["pin"] == endpoint.pin}
        if seen != set(EDGES):
            raise PathError(f"path {spec.name}: the measured cycles switch {endpoint.pin} on {sorted(seen)} only, "
                            "both edges are needed")
    return endpoints, stages


# hand sum of the Liberty tables

def library_groups(lib_path):
    """The cell groups of a library by name."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as err:
        raise PathError(f"{lib_path}: cannot be read ({err.strerror})") from None
    except Exception as err:
        raise PathError(f"{lib_path}: Liberty cannot be parsed ({type(err).__name__})") from None
    return {group.args[0].strip('"'): group for group in library.get_groups("cell")}


def _pin_group(cells, cell, pin, lib_path):
    if cell not in cells:
        raise PathError(f"{lib_path}: no cell {cell}")
    for group in cells[cell].get_groups("pin"):
        if group.args[0].strip('"') == pin:
            return group
    raise PathError(f"{lib_path}: cell {cell} has no pin {pin}")


def _arc(cells, cell, related, output, out_edge, lib_path):
    """The timing group of an arc that makes the output edge, and the related pin's edge it needs."""
    groups = []
    for group in _pin_group(cells, cell, output, lib_path).get_groups("timing"):
        if str(group.get("related_pin")).strip('"') != related:
            continue
        kind = str(group.get("timing_type") or "combinational")
        sense = str(group.get("timing_sense") or "")
        if kind in ("rising_edge", "falling_edge"):
            groups.append((group, "rise" if kind == "rising_edge" else "fall"))
        elif kind == f"combinational_{out_edge}" or (kind == "combinational" and sense == "positive_unate"):
            groups.append((group, out_edge))
        elif kind == "combinational" and sense == "negative_unate":
            groups.append((group, "fall" if out_edge == "rise" else "rise"))
    if len(groups) != 1:
        raise PathError(f"{lib_path}: {len(groups)} arcs of {cell} from {related} to a {out_edge} of {output}")
    return groups[0]


def _table(group, name, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise PathError(f"{where}: {len(tables)} {name} tables")
    try:
        return liberty.read_table(tables[0], f"{where} {name}")
    except liberty.LibertyError as err:
        raise PathError(str(err)) from None


def _pin_cap(cells, cell, pin, edge, lib_path):
    group = _pin_group(cells, cell, pin, lib_path)
    value = group.get(f"{edge}_capacitance")
    if value is None:
        value = group.get("capacitance")
    if value is None:
        raise PathError(f"{lib_path}: {cell} pin {pin} has no capacitance")
    return float(value)


def net_load(spec, cells, net, edge, lib_path):
    """Wire or port load of a net plus the capacitance of every input pin on it for the edge, in fF."""
    load = dict(spec.wires).get(net, 0.0) + dict(spec.outputs).get(net, 0.0)
    for instance, pin in spec.sinks(net):
        group = _pin_group(cells, instance.cell, pin, lib_path)
        if str(group.get("direction")) == "input":
            load += _pin_cap(cells, instance.cell, pin, edge, lib_path)
    return load


def hand_sum(spec, lib_path, out_edges, cells=None):
    """The arrival of each stage as a sum of the Liberty tables, each stage at the slew the one before it makes.

    out_edges gives the edge of every stage's output in order; each stage's input is the pin of its instance
    on the net of the stage before (the clock port for the first)."""
    if len(out_edges) != len(spec.stages):
        raise PathError(f"path {spec.name}: {len(out_edges)} edges for {len(spec.stages)} stages")
    cells = cells or library_groups(lib_path)
    net = spec.clock
    edge = spec.launch_edge
    slew = spec.clock_slew_ps
    arrival = 0.0
    figures = []
    for stage, out_edge in zip(spec.stages, out_edges):
        name, _, output = stage.partition("/")
        instance = spec.instance(name)
        related = [pin for pin, other in instance.pins if other == net]
        if len(related) != 1:
            raise PathError(f"path {spec.name}: {stage} has {len(related)} pins on net {net}, one expected")
        group, needs = _arc(cells, instance.cell, related[0], output, out_edge, lib_path)
        if needs != edge:
            raise PathError(f"path {spec.name}: {stage} {out_edge} comes from a {needs} of {related[0]}, "
                            f"the stage before gives a {edge}")

        # look up delay and slew at the input slew and the load on the output net
        out_net = spec.net(stage)
        load = net_load(spec, cells, out_net, out_edge, lib_path)
        where = f"{lib_path} {instance.cell} {related[0]} to {output}"
        delay_table = _table(group, f"cell_{out_edge}", where)
        slew_table = _table(group, f"{out_edge}_transition", where)
        try:
            delay = liberty.interpolate(*delay_table, slew, load)
            out_slew = liberty.interpolate(*slew_table, slew, load)
        except liberty.LibertyError as err:
            raise PathError(f"{where}: {err}") from None
        arrival += delay
        figures.append({"pin": stage, "edge": out_edge, "input_slew_ps": slew, "load_ff": load,
                        "delay_ps": delay, "arrival_ps": arrival})
        net, edge, slew = out_net, out_edge, out_slew
    return figures


# the check

def corner_library(libs, corner_name):
    return Path(libs) / f"ocf_{corner_name}.lib"


def plan_corner(corner, path_specs, libs, build, cells_files, cells=None):
    """Time every path at one corner in OpenSTA, and the ngspice deck of each path, by path name."""
    lib_path = corner_library(libs, corner.name)
    if not lib_path.is_file():
        raise PathError(f"{lib_path}: no merged library of {corner.name}, run python -m ocf merge first")
    for spec in path_specs:
        check_cells(spec, lib_path, corner.name)
    header = liberty.read_header(lib_path)
    if float(header["slew_derate_from_library"]) != 1:
        raise PathError(f"{lib_path}: slew_derate_from_library {header['slew_derate_from_library']}, "
                        "the input ramps assume 1")
    thresholds = liberty.thresholds_from_header(header)
    folder = Path(build) / "paths" / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    plans = {}
    for spec in path_specs:
        # time the path in OpenSTA
        verilog = folder / f"{spec.name}.v"
        verilog.write_text(verilog_text(spec))
        script = folder / f"{spec.name}.tcl"
        script.write_text(sta_script(spec, corner.name, lib_path, verilog))
        log = folder / f"{spec.name}.sta.log"
        run_sta(script, log)

        # and plan the same netlist of the kit's cells in ngspice
        plans[spec.name] = (read_report(log), spice_deck(spec, corner, thresholds, cells_files[spec.name],
                                                         path_options(spec, cells or {}, corner.name)))
    return lib_path, plans


def finish_corner(corner, path_specs, lib_path, plans, results):
    """The rows of every path at one corner from its OpenSTA sections and ngspice results."""
    endpoints = []
    stages = []
    cpu_s = 0.0
    cached = 0
    for spec, result in zip(path_specs, results):
        if result.error:
            raise PathError(f"path {spec.name} at {corner.name}: {result.error}")
        cpu_s += (result.cpu_s_stored or 0.0) if result.cached else result.cpu_s
        cached += result.cached
        found_endpoints, found_stages = compare(spec, result.values, plans[spec.name][0], lib_path)
        endpoints += found_endpoints
        stages += found_stages
    return {"endpoints": endpoints, "stages": stages, "cpu_s": cpu_s, "cached": cached}


def report_lines(corner_name, record):
    lines = [f"paths at {corner_name}: whole-path arrival at each endpoint, OpenSTA against ngspice",
             "| path | cycle | pin | edge | ngspice (ps) | OpenSTA (ps) | error | slack (ps) | Liberty sum (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in record["endpoints"]:
        lines.append(f"| {row['path']} | {row['cycle']} | {row['pin']} | {row['edge']} | {row['spice_ps']:.2f} | "
                     f"{row['sta_ps']:.2f} | {100 * row['error']:+.2f}% | {row['slack_ps']:.2f} | "
                     f"{row['liberty_ps']:.2f} |")
    lines += ["stages: arrival from the clock's launching edge, and the stage's own delay",
              "| path | cycle | pin | edge | ngspice (ps) | OpenSTA (ps) | error | stage ngspice (ps) | stage OpenSTA (ps) "
              "| stage error |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in record["stages"]:
        lines.append(f"| {row['path']} | {row['cycle']} | {row['pin']} | {row['edge']} | {row['spice_ps']:.2f} | "
                     f"{row['sta_ps']:.2f} | {100 * row['error']:+.2f}% | {row['spice_stage_ps']:.2f} | "
                     f"{row['sta_stage_ps']:.2f} | {100 * row['stage_error']:+.2f}% |")
    return lines


def write_report(folder, corner_name, record, summary):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.txt").write_text("\n".join(report_lines(corner_name, record) + [summary]) + "\n")
    with open(folder / "paths.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        optional = ("slack_ps", "liberty_ps", "spice_stage_ps", "sta_stage_ps", "stage_error")
        writer.writerow(["kind", "path", "cycle", "pin", "edge", "spice_ps", "sta_ps", "error", *optional])
        for kind in ("endpoints", "stages"):
            for row in record[kind]:
                writer.writerow([kind[:-1], row["path"], row["cycle"], row["pin"], row["edge"],
                                 f"{row['spice_ps']:.4f}", f"{row['sta_ps']:.4f}", f"{row['error']:.6f}",
                                 *(f"{row[key]:.8g}" if key in row else "" for key in optional)])


def hand_sum_gate(rows, bound=HAND_SUM_BOUND):
    """The rows whose OpenSTA arrival differs from the sum of the Liberty tables by more than the bound."""
    return [row for row in rows if not abs(row["sta_ps"] - row["liberty_ps"]) <= bound * abs(row["liberty_ps"])]


def stage_gate(stages, bound=STAGE_BOUND):
    """The stage rows whose own delay in OpenSTA differs from ngspice's by more than the bound."""
    off = []
    for row in stages:
        spice, sta = row["spice_stage_ps"], row["sta_stage_ps"]
        if not spice > 0 or not math.isfinite(sta):
            raise PathError(f"{row.get('pin', 'a stage')}: stage delays {sta} and {spice} ps cannot be compared")
        if not abs(sta - spice) <= bound * spice:
            off.append(row)
    return off


def verdict(corner_name, rows, stages=()):
    """Whether a corner's endpoints and stages pass, and the line that says so with the worst error of each edge."""
    parts = []
    passed = True
    for edge in EDGES:
        worst, ok = gate([row for row in rows if row["edge"] == edge])
        parts.append(f"{edge} {100 * worst['error']:+.2f}% at {worst['pin']} ({worst['path']})")
        passed &= ok
    status = "pass" if passed else f"FAIL, over {100 * BOUND:g}%"
    off_stages = stage_gate(stages)
    if off_stages:
        passed = False
        status += (f", and a stage's own delay is off ngspice's by more than {100 * STAGE_BOUND:g}% at "
                   + ", ".join(f"{row['pin']} {row['edge']} {100 * row['stage_error']:+.1f}% ({row['path']}, "
                               f"cycle {row['cycle']})" for row in off_stages))
    off = hand_sum_gate(rows)
    if off:
        passed = False
        status += (f", and OpenSTA differs from the Liberty sum by more than {100 * HAND_SUM_BOUND:g}% at "
                   + ", ".join(f"{row['pin']} {row['edge']} ({row['path']})" for row in off))
    return passed, f"paths: {corner_name}: worst whole-path error {', '.join(parts)}: {status}"


def check(corners, path_specs, libs, build, workers=0, cells=None):
    """Every path at every corner; prints the figures and returns whether all corners passed."""
    build = Path(build)
    netlists = build / "paths" / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    cells_files = {}
    for spec in path_specs:
        cells_files[spec.name] = netlists / f"{spec.name}.cells.sp"
        cells_files[spec.name].write_text(cells_text(spec))

    # time every corner in OpenSTA and plan its decks; a corner that cannot be planned fails alone
    started = time.monotonic()
    planned = {}
    errors = {}
    decks = []
    for corner in corners:
        print(f"paths: {corner.name}: timing {', '.join(spec.name for spec in path_specs)}", file=sys.stderr)
        try:
            lib_path, plans = plan_corner(corner, path_specs, libs, build, cells_files, cells)
        except (PathError, kit.KitError, liberty.LibertyError, deck.DeckError, OSError) as err:
            errors[corner.name] = str(err)
            continue
        planned[corner.name] = (lib_path, plans, len(decks))
        decks += [plans[spec.name][1] for spec in path_specs]

    # run every deck in one pool, then compare each corner
    results = pool.run(decks, workers=workers or len(os.sched_getaffinity(0)), cache_dir=build / "paths" / "cache",
                       run_root=build / "paths" / "runs", progress=lambda index, done: None) if decks else []
    outcomes = []
    for corner in corners:
        if corner.name in errors:
            outcomes.append((corner, None, errors[corner.name]))
            continue
        lib_path, plans, first = planned[corner.name]
        try:
            record = finish_corner(corner, path_specs, lib_path, plans, results[first:first + len(path_specs)])
        except (PathError, liberty.LibertyError, MeasureError) as err:
            outcomes.append((corner, None, str(err)))
            continue
        outcomes.append((corner, record, None))
    wall_s = time.monotonic() - started

    passed = True
    for corner, record, error in outcomes:
        if error:
            passed = False
            print(f"paths: {corner.name}: FAIL, the check cannot run: {error}")
            continue
        ok, summary = verdict(corner.name, record["endpoints"], record["stages"])
        passed &= ok
        for line in report_lines(corner.name, record):
            print(line)
        runs = f"{record['cached']} of {len(path_specs)} ngspice runs from the cache, " if record["cached"] else ""
        print(f"{summary} ({runs}ngspice CPU {record['cpu_s']:.1f} s; all corners {wall_s:.1f} s wall)")
        write_report(build / "paths" / corner.name, corner.name, record, summary)
    return passed


def add_parser(subparsers):
    parser = subparsers.add_parser("paths", help="whole timed paths, OpenSTA against ngspice, at each corner")
    parser.add_argument("--corners", nargs="+", default=[str(p) for p in CORNER_SPECS])
    parser.add_argument("--corner", nargs="*", help="only these corners")
    parser.add_argument("--paths", nargs="+", help="path specs, every paths/*.toml by default")
    parser.add_argument("--libs", default=None, help="folder of the merged libraries, <build>/lib by default")
    parser.add_argument("--workers", type=int, default=0,
                        help="ngspice runs at once, one path and corner each (default: every core the process may use)")
    parser.set_defaults(func=command)
    return parser


def command(args):
    try:
        corners = specs.read_corner_files(args.corners)
        unknown = set(args.corner or ()) - {corner.name for corner in corners}
        if unknown:
            raise PathError(f"not in the corner specs: {', '.join(sorted(unknown))}")
        chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
        path_specs = read_paths(args.paths or default_paths())
        libs = args.libs or Path(args.build) / "lib"
        cells = {cell.name: cell for cell in specs.read_cells(CELLS_FILE)}
        passed = check(chosen, path_specs, libs, args.build, args.workers, cells)
    except (PathError, specs.SpecError, kit.KitError, liberty.LibertyError, OSError) as err:
        print(f"paths: error: {err}", file=sys.stderr)
        return 1
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocf.paths")
    parser.add_argument("--build", default="build")
    sub = parser.add_subparsers(dest="command", required=True)
    add_parser(sub)
    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
