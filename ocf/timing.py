"""Clock-to-output and pin capacitance"""

from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ocf import kit
from ocf.deck import fill, spice_number
from ocf.measure import MeasureError, crossing, integrate, slew, value_at
from ocf.pool import Deck
from ocf.raw import read_raw

SLEWS_PS = (5, 10, 20, 40, 80, 160, 320)
FAST_RAMP_PS = 5 / 0.8
CAP_SLEW_PS = 20
STEP_PS = 1
LARGEST_STEP_PS = 20
CHARGE_TOLERANCE_C = 1e-18
# against a fixed 1 ps step, trtol 1 read 10-90% slews up to 0.5% long, trtol 0.5 up to 0.34%
TRUNCATION_TOLERANCE = 0.5
SETTLE_BASE_PS = 200
SETTLE_PS_PER_FF = 14
SETTLED_FRACTION = 0.02
TIMING_MODULE = Path(__file__).resolve()


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float


def loads_ff(drive):
    return tuple(round(0.72 * drive * 2**k, 4) for k in range(7))


def settle_scale(corner):
    # the wait after an edge grows as the supply drops; a point that has not
    # settled inside it is an error, so a generous wait only costs run time
    scale = max(1.0, (0.70 / corner.vdd) ** 3)
    if corner.process == "ss":
        scale *= 2
    return scale


def settle_ps(corner, load_ff=0.0):
    """Wait after each clock ramp of the clock-to-output deck, in ps."""
    return settle_scale(corner) * (SETTLE_BASE_PS + SETTLE_PS_PER_FF * load_ff)


def clk2q_times(slew_ps, settle):
    """Start of every clock ramp of the clock-to-output deck, in ps."""
    tr = slew_ps / 0.8
    t1 = settle
    t2 = t1 + FAST_RAMP_PS + settle
    t3 = t2 + FAST_RAMP_PS + settle
    t4 = t3 + tr + settle
    t5 = t4 + FAST_RAMP_PS + settle
    return {"t1": t1, "t2": t2, "t3": t3, "t4": t4, "t5": t5, "stop": t5 + tr + settle}


def step_control(truncation_tolerance):
    """Largest step and truncation-error tolerances of the clock-to-output and constraint decks."""
    return {"STEP": spice_number(LARGEST_STEP_PS * 1e-12), "CHGTOL": spice_number(CHARGE_TOLERANCE_C),
            "TRTOL": spice_number(truncation_tolerance)}


SUPPLY_PORTS = ("VDD", "VSS")


def instance_ports(cell_name, renamed):
    """The instance's nodes in the kit's port order: the supplies by their lower-case names, every other port
    as renamed; a port left out would float, so it is an error."""
    ports = kit.cell_ports(cell_name)
    floating = [port for port in ports if port not in renamed and port not in SUPPLY_PORTS]
    if floating:
        raise kit.KitError(f"{cell_name}: port {', '.join(floating)} would float, it is neither driven nor held")
    return " ".join(renamed.get(port, port.lower()) for port in ports)


def rail(level):
    """The supply node that holds an input at logic level 0 or 1."""
    return "vdd" if level else "vss"


def held_ports(cell, pin, renamed, held=None):
    """The renaming of instance_ports with the inputs held while pin is measured (held, or pin's first entry)
    tied to their rails."""
    held = cell.held(pin) if held is None else dict(held)
    return {**{other: rail(level) for other, level in held.items()}, **renamed}


def comb_arc(cell):
    """Input, output and the held inputs of a cell's combinational arc, or None where it has none."""
    if cell.kind == "latch":
        # the latch is transparent while its clock stays at the opening edge's end level
        return cell.data, {cell.clock: int(cell.active_edge == "rise")}
    if cell.kind == "clock-gate":
        enabled = {pin: 0 for pin in cell.inputs[1:]}
        enabled[cell.data] = 1
        return cell.clock, enabled
    return None


def _deck_files(cell_netlist, corner):
    return (("model.pm", str(kit.model_card(corner.process))), ("cell.sp", str(cell_netlist)))


def clk2q_deck(cell, corner, cell_netlist, thresholds, slews, loads, label):
    scale = settle_scale(corner)
    idle, active = (0.0, corner.vdd) if cell.active_edge == "rise" else (corner.vdd, 0.0)
    text = fill("clk2q", options=cell.deck_options(corner.name), values={
        "CELL": cell.name,
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(corner.vdd),
        "SLEW0": spice_number(slews[0] * 1e-12),
        "LOAD0": spice_number(loads[0] * 1e-15),
        "CLOCK_IDLE": spice_number(idle),
        "CLOCK_ACTIVE": spice_number(active),
        "FAST_RAMP": spice_number(FAST_RAMP_PS * 1e-12),
        "SETTLE_BASE": spice_number(scale * SETTLE_BASE_PS * 1e-12),
        "SETTLE_PER_FARAD": spice_number(scale * SETTLE_PS_PER_FF * 1e3),
        "PORTS": instance_ports(cell.name, held_ports(cell, cell.data,
                                                      {cell.clock: "clk", cell.data: "d", cell.output: "out"})),
        "SLEWS": " ".join(spice_number(s * 1e-12) for s in slews),
        "LOADS": " ".join(spice_number(c * 1e-15) for c in loads),
        **step_control(TRUNCATION_TOLERANCE),
    })
    points = tuple((s, c) for s in slews for c in loads)
    settles = tuple(settle_ps(corner, c) for s, c in points)
    measure = partial(measure_clk2q, points=points, settles=settles, vdd=corner.vdd,
                      active_edge=cell.active_edge, output_inverted=cell.output_inverted, thresholds=thresholds)
    return Deck(name=f"{cell.name}/{corner.name}/clk2q/{label}", text=text,
                files=_deck_files(cell_netlist, corner), measure=measure,
                measure_modules=(str(TIMING_MODULE),), points=len(points))


def _reached_stop(t, stop, where):
    """The stop time, once the run is known to have reached it within rounding."""
    if t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{where}: run ends at {t[-1] * 1e12:.1f} ps, before its stop at {stop * 1e12:.1f} ps")
    return min(stop, t[-1])


def _expect_level(t, v, at, level, vdd, what):
    value = value_at(t, v, at)
    if abs(value - level) > SETTLED_FRACTION * vdd:
        raise MeasureError(f"{what}: output at {value:.4f} V at {at * 1e12:.1f} ps, not settled at {level:.3f} V")


def _settle_time(t, v, start, end, level, vdd):
    """Time from start until v last leaves the settled band around level before end."""
    t = np.asarray(t)
    v = np.asarray(v)
    inside = (t >= start) & (t <= end)
    outside = np.flatnonzero(inside & (np.abs(v - level) > SETTLED_FRACTION * vdd))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t) or t[last + 1] > end:
        raise MeasureError(f"output not settled at {level:.3f} V by {end * 1e12:.1f} ps")
    return float(t[last + 1] - start)


def _edge(t, clock, out, start, end, clock_edge, out_edge, vdd, th):
    clock_pct = th.input_rise if clock_edge == "rise" else th.input_fall
    out_pct = th.output_rise if out_edge == "rise" else th.output_fall
    low, high = ((th.slew_lower_rise, th.slew_upper_rise) if out_edge == "rise"
                 else (th.slew_lower_fall, th.slew_upper_fall))
    t_in = crossing(t, clock, vdd * clock_pct / 100, clock_edge, after=start, before=end)
    # the clock is a ramp between samples, the output is read on the cubic through its sparse samples
    t_out = crossing(t, out, vdd * out_pct / 100, out_edge, after=start, before=end, interpolation="cubic")
    transition = slew(t, out, vdd * low / 100, vdd * high / 100, out_edge, after=start, before=end,
                      interpolation="cubic")
    return (t_out - t_in) * 1e12, transition * 1e12


def _points(run_dir, raw, points, settles, times_of):
    """Each point of a deck's raw file: slew, load, the plot, its times in seconds and a name for messages."""
    plots = read_raw(Path(run_dir) / raw)
    if len(plots) != len(points):
        raise MeasureError(f"{len(plots)} plots for {len(points)} points")
    for (slew_ps, load), settle, plot in zip(points, settles, plots):
        where = f"slew {slew_ps} ps, load {load} fF"
        times = {k: v * 1e-12 for k, v in times_of(slew_ps, settle).items()}
        times["stop"] = _reached_stop(plot["time"], times["stop"], where)
        yield slew_ps, load, plot, times, where


def measure_clk2q(run_dir, deck, *, points, settles, vdd, active_edge, output_inverted, thresholds):
    results = []
    for slew_ps, load, plot, times, where in _points(run_dir, "clk2q.raw", points, settles, clk2q_times):
        t = plot["time"]
        clock = plot["v(clk)"]
        out = plot["v(out)"]
        high_after_one = 0.0 if output_inverted else vdd
        high_after_zero = vdd - high_after_one

        # check each written state before the next edge
        _expect_level(t, out, times["t3"], high_after_zero, vdd, f"{where}, before the write of 1")
        _expect_level(t, out, times["t4"], high_after_one, vdd, f"{where}, after the write of 1")
        _expect_level(t, out, times["t5"], high_after_one, vdd, f"{where}, before the write of 0")
        _expect_level(t, out, times["stop"], high_after_zero, vdd, f"{where}, after the write of 0")

        # measure the write of 1 and the write of 0
        edge_one = "fall" if output_inverted else "rise"
        edge_zero = "rise" if output_inverted else "fall"
        d1, s1 = _edge(t, clock, out, times["t3"], times["t4"], active_edge, edge_one, vdd, thresholds)
        d0, s0 = _edge(t, clock, out, times["t5"], times["stop"], active_edge, edge_zero, vdd, thresholds)

        # time each write took to settle, against its window
        used = max(_settle_time(t, out, times["t3"], times["t4"], high_after_one, vdd),
                   _settle_time(t, out, times["t5"], times["stop"], high_after_zero, vdd))
        window = min(times["t4"] - times["t3"], times["stop"] - times["t5"])
        by_edge = {edge_one: (d1, s1), edge_zero: (d0, s0)}
        results.append({
            "slew_ps": slew_ps, "load_ff": load,
            "cell_rise": by_edge["rise"][0], "rise_transition": by_edge["rise"][1],
            "cell_fall": by_edge["fall"][0], "fall_transition": by_edge["fall"][1],
            "settle_used_ps": used * 1e12, "settle_window_ps": window * 1e12,
        })
    return {"points": results}


def comb_deck(cell, corner, cell_netlist, thresholds, slews, loads, label):
    """A deck of the cell's combinational arc, the input rising and falling at each slew and load."""
    pin, held = comb_arc(cell)
    scale = settle_scale(corner)
    renamed = {other: rail(level) for other, level in held.items()}
    text = fill("comb", options=cell.deck_options(corner.name), values={
        "CELL": cell.name,
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(corner.vdd),
        "SLEW0": spice_number(slews[0] * 1e-12),
        "LOAD0": spice_number(loads[0] * 1e-15),
        "SETTLE_BASE": spice_number(scale * SETTLE_BASE_PS * 1e-12),
        "SETTLE_PER_FARAD": spice_number(scale * SETTLE_PS_PER_FF * 1e3),
        "PORTS": instance_ports(cell.name, {**renamed, pin: "in", cell.output: "out"}),
        "SLEWS": " ".join(spice_number(s * 1e-12) for s in slews),
        "LOADS": " ".join(spice_number(c * 1e-15) for c in loads),
        **step_control(TRUNCATION_TOLERANCE),
    })
    points = tuple((s, c) for s in slews for c in loads)
    settles = tuple(settle_ps(corner, c) for s, c in points)
    measure = partial(measure_comb, points=points, settles=settles, vdd=corner.vdd, thresholds=thresholds)
    return Deck(name=f"{cell.name}/{corner.name}/comb/{label}", text=text,
                files=_deck_files(cell_netlist, corner), measure=measure,
                measure_modules=(str(TIMING_MODULE),), points=len(points))


def comb_times(slew_ps, settle):
    """Start of the input's rise and fall, and the stop, of the combinational deck, in ps."""
    tr = slew_ps / 0.8
    t1 = settle
    t2 = t1 + tr + settle
    return {"t1": t1, "t2": t2, "stop": t2 + tr + settle}


def measure_comb(run_dir, deck, *, points, settles, vdd, thresholds):
    results = []
    for slew_ps, load, plot, times, where in _points(run_dir, "comb.raw", points, settles, comb_times):
        t = plot["time"]
        signal = plot["v(in)"]
        out = plot["v(out)"]

        # check the output before and after each edge
        _expect_level(t, out, times["t1"], 0.0, vdd, f"{where}, before the input rises")
        _expect_level(t, out, times["t2"], vdd, vdd, f"{where}, after the input rises")
        _expect_level(t, out, times["stop"], 0.0, vdd, f"{where}, after the input falls")

        # measure both edges of the positive-unate arc
        rise, rise_slew = _edge(t, signal, out, times["t1"], times["t2"], "rise", "rise", vdd, thresholds)
        fall, fall_slew = _edge(t, signal, out, times["t2"], times["stop"], "fall", "fall", vdd, thresholds)
        used = max(_settle_time(t, out, times["t1"], times["t2"], vdd, vdd),
                   _settle_time(t, out, times["t2"], times["stop"], 0.0, vdd))
        results.append({
            "slew_ps": slew_ps, "load_ff": load,
            "cell_rise": rise, "rise_transition": rise_slew, "cell_fall": fall, "fall_transition": fall_slew,
            "settle_used_ps": used * 1e12, "settle_window_ps": min(times["t2"] - times["t1"],
                                                                   times["stop"] - times["t2"]) * 1e12,
        })
    return {"points": results}


def pincap_deck(cell, corner, cell_netlist, pin, side_pin, load):
    settle = settle_ps(corner)
    stop = pincap_times(settle)["stop"]
    text = fill("pincap", options=cell.deck_options(corner.name), values={
        "CELL": cell.name,
        "PIN": pin,
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(corner.vdd),
        "SLEW": spice_number(CAP_SLEW_PS * 1e-12),
        "SETTLE": spice_number(settle * 1e-12),
        "PORTS": instance_ports(cell.name, held_ports(cell, pin if pin != cell.clock else side_pin,
                                                      {pin: "pin", side_pin: "side", cell.output: "out"})),
        "LOAD": spice_number(load * 1e-15),
        "SIDE_LEVELS": f"0 {spice_number(corner.vdd)}",
        "STEP": spice_number(STEP_PS * 1e-12),
        "STOP": spice_number(stop * 1e-12),
    })
    measure = partial(measure_pincap, vdd=corner.vdd, settle=settle, sides=(0.0, corner.vdd))
    return Deck(name=f"{cell.name}/{corner.name}/pincap/{pin}", text=text,
                files=_deck_files(cell_netlist, corner), measure=measure,
                measure_modules=(str(TIMING_MODULE),), points=2)


def pincap_times(settle):
    tr = CAP_SLEW_PS / 0.8
    t1 = settle
    t2 = t1 + tr + settle
    t3 = t2 + tr + settle
    t4 = t3 + tr + settle
    return {"t3": t3, "t4": t4, "stop": t4 + tr + settle}


def measure_pincap(run_dir, deck, *, vdd, settle, sides):
    plots = read_raw(Path(run_dir) / "pincap.raw")
    if len(plots) != len(sides):
        raise MeasureError(f"{len(plots)} plots for {len(sides)} side levels")
    results = []
    for side, plot in zip(sides, plots):
        t = plot["time"]
        times = {k: v * 1e-12 for k, v in pincap_times(settle).items()}
        times["stop"] = _reached_stop(t, times["stop"], f"side {side} V")
        # a source's current flows into its positive node, so the pin takes -i
        current = -plot["i(vpin)"]
        rise = integrate(t, current, times["t3"], times["t4"]) / vdd
        fall = -integrate(t, current, times["t4"], times["stop"]) / vdd
        results.append({"side": side, "rise_ff": rise * 1e15, "fall_ff": fall * 1e15})
    return {"points": results}
