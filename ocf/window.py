"""Strike-window profiles"""

import math
import re
import sys
from functools import partial
from pathlib import Path

from ocf import generated, kit, pool, qcrit, strike, timing
from ocf.measure import MeasureError
from ocf.specs import qcrit_key
from ocf.strike import CHARGE_LIMIT_FC, IntegrityError

MARGIN = 0.05
SPREAD = 0.10
SWEEP_PS = tuple(float(t) for t in range(-60, 61, 10))
COLUMNS = ("cell", "node", "polarity", "when", "edge", "clock_edge", "stored_state", "output_load_ff", "tau_fall_ps",
           "time_ps", "qcrit_fc", "low_fc", "high_fc", "status", "peak_fc", "peak_upsets", "reference_fc", "reference_time_ps", "width_ps", "window_start_ps",
           "window_end_ps", "clipped", "peak_span_ps", "peak_start_ps", "peak_end_ps", "peak_clipped", "run")
POLARITIES = ("101", "010")
EDGES = ("active", "inactive")
CLOCK_EDGES = ("rise", "fall")
REQUIRED_NUMBERS = ("output_load_ff", "tau_fall_ps", "time_ps", "peak_fc", "reference_fc", "reference_time_ps")
OPTIONAL_NUMBERS = ("qcrit_fc", "low_fc", "high_fc", "width_ps", "window_start_ps", "window_end_ps", "peak_span_ps",
                    "peak_start_ps", "peak_end_ps")
KEY_COLUMNS = ("cell", "node", "polarity", "when", "edge")
PROFILE_COLUMNS = ("clock_edge", "stored_state", "output_load_ff", "tau_fall_ps", "peak_fc", "reference_fc",
                   "reference_time_ps", "run")


class WindowError(Exception):
    pass


def _number(value):
    if isinstance(value, bool):
        return math.nan
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def _checked_times(times):
    times = [_number(t) for t in times]
    for k, t in enumerate(times):
        if not math.isfinite(t):
            raise WindowError(f"time {k} is not a finite number")
    for k in range(1, len(times)):
        if not times[k] > times[k - 1]:
            raise WindowError(f"times do not rise strictly: {times[k]:g} ps follows {times[k - 1]:g} ps")
    return times


def _checked(times, charges, reference_fc, margin):
    """Times, charges and threshold of a profile, refused where a window cannot be read from them."""
    if len(times) != len(charges):
        raise WindowError(f"{len(times)} times but {len(charges)} charges")
    if len(times) < 2:
        raise WindowError(f"{len(times)} points, a window needs two or more")
    times = _checked_times(times)
    values = []
    for t, charge in zip(times, charges):
        value = _number(charge)
        if charge is None or not math.isfinite(value) or value <= 0:
            raise WindowError(f"charge at {t:g} ps is {charge!r}, not a finite positive number")
        values.append(value)
    reference = _number(reference_fc)
    if not math.isfinite(reference) or reference <= 0:
        raise WindowError(f"reference charge {reference_fc!r} is not a finite positive number")
    if not 0 <= margin < 1:
        raise WindowError(f"margin {margin!r} does not lie from 0 up to 1")
    return times, values, (1 - margin) * reference


def _crossing(t0, q0, t1, q1, threshold):
    return t0 + (threshold - q0) * (t1 - t0) / (q1 - q0)


def window_width(times, charges, reference_fc, margin=MARGIN):
    """The vulnerable window: where the charge lies below (1 - margin) times the reference, with crossings
    interpolated linearly between points; clipped when it reaches either end of the sweep."""
    times, charges, threshold = _checked(times, charges, reference_fc, margin)
    inside = [q < threshold for q in charges]

    # collect the inside intervals
    intervals = []
    start = times[0] if inside[0] else None
    for k in range(1, len(times)):
        if inside[k] == inside[k - 1]:
            continue
        crossing = _crossing(times[k - 1], charges[k - 1], times[k], charges[k], threshold)
        if inside[k]:
            start = crossing
        else:
            intervals.append((start, crossing))
    if inside[-1]:
        intervals.append((start, times[-1]))

    if not intervals:
        return {"width_ps": 0.0, "start_ps": None, "end_ps": None, "clipped": False}
    return {"width_ps": sum(end - begin for begin, end in intervals), "start_ps": intervals[0][0],
            "end_ps": intervals[-1][1], "clipped": inside[0] or inside[-1]}


def refinements(times, charges, reference_fc, margin=MARGIN, spread=SPREAD):
    """Midpoints of neighbouring points on either side of the threshold whose charges differ by more than spread
    of the smaller one."""
    times, charges, threshold = _checked(times, charges, reference_fc, margin)
    midpoints = []
    for k in range(1, len(times)):
        q0, q1 = charges[k - 1], charges[k]
        if (q0 < threshold) != (q1 < threshold) and abs(q1 - q0) > spread * min(q0, q1):
            midpoints.append((times[k - 1] + times[k]) / 2)
    return sorted(midpoints)


def peak_span(times, upsets):
    """From the first to the last time whose strike at the spec's peak current upsets; clipped when the first or
    last point of the sweep upsets."""
    if len(times) != len(upsets):
        raise WindowError(f"{len(times)} times but {len(upsets)} upset flags")
    times = _checked_times(times)
    for t, upset in zip(times, upsets):
        if not isinstance(upset, bool):
            raise WindowError(f"upset flag at {t:g} ps is {upset!r}, not true or false")
    upsetting = [t for t, upset in zip(times, upsets) if upset]
    if not upsetting:
        return {"span_ps": 0.0, "start_ps": None, "end_ps": None, "clipped": False}
    return {"span_ps": upsetting[-1] - upsetting[0], "start_ps": upsetting[0], "end_ps": upsetting[-1],
            "clipped": upsets[0] or upsets[-1]}


def charge_of(point):
    """A point's charge for the width: its critical charge, or where no strike up to the search's ceiling upsets,
    the largest charge struck, a bound below the critical charge."""
    return point["low_fc"] if point["status"] == "out of reach" else point["qcrit_fc"]


def profile_label(profile):
    when = profile["when"]
    return f"{profile['node']} {profile['polarity']}{f' ({when})' if when else ''} {profile['edge']}"


def _text(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:.5g}"
    return str(value)


def _check_profile(profile):
    if profile["polarity"] not in POLARITIES:
        raise WindowError(f"polarity '{profile['polarity']}' is not 101 or 010")
    if profile["edge"] not in EDGES:
        raise WindowError(f"edge '{profile['edge']}' is not active or inactive")
    if profile["clock_edge"] not in CLOCK_EDGES:
        raise WindowError(f"clock edge '{profile['clock_edge']}' is not rise or fall")
    run = profile["run"]
    if not run or re.search(r'[,"\r\n]', run):
        raise WindowError(f"run '{run}' is empty or holds a comma, quote or line break")
    texts = [profile[column] for column in ("cell", "node", "when")] + [p["status"] for p in profile["points"]]
    if any(re.search(r"[\r\n]", str(text)) for text in texts):
        raise WindowError("a name, condition or status holds a line break")
    for point in profile["points"]:
        if point["status"] == "found" and point["qcrit_fc"] is None:
            raise WindowError(f"point at {point['time_ps']:g} ps is found but has no critical charge")


def window_rows(profiles):
    """One CSV row per point of each profile, as text, with the profile's window and peak span on every row."""
    rows = []
    for profile in profiles:
        points = profile["points"]
        times = [point["time_ps"] for point in points]
        try:
            _check_profile(profile)
            peak = peak_span(times, [point["peak_upsets"] for point in points])
            window = None
            # a point without a critical charge leaves the width unknown, not zero; a point out of reach lies
            # above the threshold, and its crossing is drawn at the largest charge struck
            if all(point["status"] in ("found", "out of reach") for point in points):
                window = window_width(times, [charge_of(point) for point in points], profile["reference_fc"])
        except (KeyError, TypeError) as err:
            raise WindowError(f"{profile.get('cell')} {profile.get('node')}: profile record has no {err}") from None
        except WindowError as err:
            raise WindowError(f"{profile['cell']} {profile_label(profile)}: {err}") from None

        # write the profile's points
        window = window or {"width_ps": None, "start_ps": None, "end_ps": None, "clipped": None}
        for point in points:
            values = {
                "cell": profile["cell"], "node": profile["node"], "polarity": profile["polarity"],
                "when": profile["when"], "edge": profile["edge"], "clock_edge": profile["clock_edge"],
                "stored_state": str(int(profile["stored_state"])), "output_load_ff": float(profile["output_load_ff"]),
                "tau_fall_ps": float(profile["tau_fall_ps"]), "time_ps": float(point["time_ps"]),
                "peak_fc": float(profile["peak_fc"]),
                "qcrit_fc": point["qcrit_fc"], "low_fc": point["low_fc"], "high_fc": point["high_fc"],
                "status": point["status"], "peak_upsets": point["peak_upsets"],
                "reference_fc": float(profile["reference_fc"]),
                "reference_time_ps": float(profile["reference_time_ps"]),
                "width_ps": window["width_ps"], "window_start_ps": window["start_ps"],
                "window_end_ps": window["end_ps"], "clipped": window["clipped"],
                "peak_span_ps": peak["span_ps"], "peak_start_ps": peak["start_ps"], "peak_end_ps": peak["end_ps"],
                "peak_clipped": peak["clipped"], "run": profile["run"]}
            rows.append({column: _text(values[column]) for column in COLUMNS})
    return rows


def write_window_csv(path, profiles, generator):
    return write_rows(path, window_rows(profiles), generator)


def write_rows(path, rows, generator):
    """Rows of text under the generated notice and the header."""
    return generated.write(path, COLUMNS, rows, generator, WindowError)


def replace_cell_rows(path, cell_name, rows, generator):
    """The corner's window CSV with one cell's rows replaced where they stood, or added last."""
    return generated.replace_cell_rows(path, cell_name, rows, read_window_csv,
                                       lambda target, found: write_rows(target, found, generator), WindowError)


def _finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_window_csv(path):
    """The rows of a window CSV as text by column; row k stands on line k + 3."""
    rows = []
    for number, row in generated.read(path, COLUMNS, "window CSV", WindowError):
        where = f"{path} line {number}"
        if row["polarity"] not in POLARITIES:
            raise WindowError(f"{where}: polarity '{row['polarity']}' is not 101 or 010")
        if row["edge"] not in EDGES:
            raise WindowError(f"{where}: edge '{row['edge']}' is not active or inactive")
        if row["stored_state"] not in ("0", "1"):
            raise WindowError(f"{where}: stored_state '{row['stored_state']}' is not 0 or 1")
        if row["clock_edge"] not in CLOCK_EDGES:
            raise WindowError(f"{where}: clock_edge '{row['clock_edge']}' is not rise or fall")
        for column in REQUIRED_NUMBERS:
            if not _finite(row[column]):
                raise WindowError(f"{where}: {column} '{row[column]}' is not a number")
        for column in OPTIONAL_NUMBERS:
            if row[column] and not _finite(row[column]):
                raise WindowError(f"{where}: {column} '{row[column]}' is not a number or empty")
        for column, allowed in (("peak_upsets", ("true", "false")), ("peak_clipped", ("true", "false")),
                                ("clipped", ("true", "false", ""))):
            if row[column] not in allowed:
                raise WindowError(f"{where}: {column} '{row[column]}' is not true or false")
        rows.append(row)
    return rows


def _optional(text):
    return float(text) if text else None


def profiles_of(rows):
    """Profile records from rows read back, grouped by cell, node, polarity, condition and edge in the order
    they first appear."""
    profiles = {}
    for row in rows:
        key = tuple(row[column] for column in KEY_COLUMNS)
        profile = profiles.get(key)
        if profile is None:
            profile = profiles[key] = {
                "cell": row["cell"], "node": row["node"], "polarity": row["polarity"], "when": row["when"],
                "edge": row["edge"], "clock_edge": row["clock_edge"], "stored_state": int(row["stored_state"]),
                "output_load_ff": float(row["output_load_ff"]), "peak_fc": float(row["peak_fc"]),
                "tau_fall_ps": float(row["tau_fall_ps"]),
                "reference_fc": float(row["reference_fc"]), "reference_time_ps": float(row["reference_time_ps"]),
                "run": row["run"], "points": [], "_first": row}
        for column in PROFILE_COLUMNS:
            if row[column] != profile["_first"][column]:
                raise WindowError(f"{row['cell']} {profile_label(profile)}: rows disagree on {column} "
                                  f"('{profile['_first'][column]}' and '{row[column]}')")
        profile["points"].append({
            "time_ps": float(row["time_ps"]), "qcrit_fc": _optional(row["qcrit_fc"]),
            "low_fc": _optional(row["low_fc"]), "high_fc": _optional(row["high_fc"]), "status": row["status"],
            "peak_upsets": row["peak_upsets"] == "true"})
    for profile in profiles.values():
        del profile["_first"]
    return list(profiles.values())


def plot_profiles(profiles, path, title):
    """One PNG of Qcrit(t) for the profiles of one cell, each with its reference dashed and its threshold
    dotted."""
    if not profiles:
        raise WindowError(f"{path}: no profile to plot")
    cells = {profile["cell"] for profile in profiles}
    if len(cells) > 1:
        raise WindowError(f"{path}: profiles of several cells ({', '.join(sorted(cells))})")
    for profile in profiles:
        if not any(point["status"] in ("found", "out of reach") for point in profile["points"]):
            raise WindowError(f"{path}: {profile['cell']} {profile_label(profile)} has no point to draw")

    # imported here so that reading and writing the CSV needs no plotting package
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # draw each profile with its reference and threshold
    figure = Figure(figsize=(8, 5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for profile in profiles:
        # a point not found breaks the line, so that no charge is drawn across it
        charges = [point["qcrit_fc"] if point["status"] == "found" else math.nan for point in profile["points"]]
        line, = axes.plot([point["time_ps"] for point in profile["points"]], charges, marker="o", markersize=3,
                          label=profile_label(profile))
        # a point out of reach is drawn at the largest charge struck, a bound below its critical charge
        above = [point for point in profile["points"] if point["status"] == "out of reach"]
        axes.plot([point["time_ps"] for point in above], [point["low_fc"] for point in above], linestyle="none",
                  marker="^", markersize=4, color=line.get_color())
        axes.axhline(profile["reference_fc"], color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.axhline((1 - MARGIN) * profile["reference_fc"], color=line.get_color(), linestyle=":", linewidth=0.8)

    # label and save
    axes.set_xlabel("strike time from the swept clock edge (ps)")
    axes.set_ylabel("Qcrit (fC); a triangle: no upset up to there")
    axes.set_yscale("log")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=120)
    return path


# the sweep: one job per node, polarity, held inputs and swept edge

# the opaque reference is struck at least this far from any clock edge, and no nearer than the recovery window
REFERENCE_PS = 200.0
# rounds of added points, each halving the intervals that a crossing falls in
REFINE_ROUNDS = 3
# a sweep point searches up to this many times the profile's reference: the window lies below the reference, and
# far above it, near 20 fC, ngspice failed on the strikes of open latches and their monotonicity broke
CEILING = 8.0
RULE = (f"strike time swept over {SWEEP_PS[0]:+g} to {SWEEP_PS[-1]:+g} ps around the edge in "
        f"{SWEEP_PS[1] - SWEEP_PS[0]:g} ps steps, the data input at the stored value, critical charge to "
        f"{qcrit.WIDTH:.0%} at each time, the spec's peak strike at each time, the reference in the node's opaque "
        f"phase at least {REFERENCE_PS:g} ps from the edge, sweep points searched up to {CEILING:g} times the "
        f"reference, points added where a crossing of {1 - MARGIN:.0%} of "
        f"the reference falls between charges {SPREAD:.0%} apart, at most {REFINE_ROUNDS} rounds")


def swept_edges(cell, node):
    """The edges a node is swept around, by name, with the clock level before each: the active edge for every
    node, and the inactive edge too where the node's latch closes there, a slave node's and a latch cell's (whose
    active edge is its opening edge); the clock gate's latch closes at the active edge."""
    active = int(cell.active_edge == "rise")
    edges = [("active", 1 - active)]
    if dict(cell.storage)[node] == "slave" or cell.kind == "latch":
        edges.append(("inactive", active))
    return edges


def edge_time_ps(cell, corner):
    """The clock edge's time in every window run: the first sweep time lies just after the bench's lead."""
    return strike.LEAD_PS + 10.0 - SWEEP_PS[0]


def reference_distance(cell, corner):
    """How far from the edge the reference is struck: at least REFERENCE_PS, and no nearer than the settle window
    at the bench's load, where the output has finished any turn that the edge started."""
    return max(REFERENCE_PS, timing.settle_ps(corner, strike.bench_load_ff(cell)))


def reference_offset(cell, corner, node, before):
    """The reference strike's time from the edge: after it where the node's latch holds after the edge, before it
    otherwise, in the middle of the opaque phase."""
    distance = reference_distance(cell, corner)
    return distance if cell.holding_clock(node) == 1 - before else -distance


def window_states(cell, corner, entries):
    """The held states of the window runs: each strike's held inputs with the clock before each swept edge and the
    data input kept at the stored value, both stored values."""
    load = strike.bench_load_ff(cell)
    states = {}
    for entry in entries:
        for _, before in swept_edges(cell, entry.node):
            for stored in (0, 1):
                state = strike.HeldState(cell, corner, load, stored, before, strike.STEP_PS, entry.held, False)
                states.setdefault(state.name, state)
    return list(states.values())


def edge_bench(cell, corner, entry, folder, snapshots, before, offset_ps, edge=True):
    """The bench of one strike time of a profile, on the snapshots of its held state; without the edge, the clock
    stays at its level before the edge for the whole run and the strike comes at the bench's lead."""
    edge = {"edge_ps": edge_time_ps(cell, corner), "before": before, "offset_ps": offset_ps} if edge else None
    return qcrit.bench(cell, corner, entry, folder, snapshots, clock=before, turn=False, edge=edge)


def reference_bench(cell, corner, entry, folder, snapshots, before):
    """The bench of a profile's opaque reference. After the edge it is struck in the window run, the reference
    distance after the edge; before the edge, where the latch opens at the edge and would rewrite an upset, the run
    holds the clock at its level before the edge throughout, and the strike lies at the bench's lead, more than two
    settle windows after the snapshot's last clock edge."""
    offset = reference_offset(cell, corner, entry.node, before)
    return edge_bench(cell, corner, entry, folder, snapshots, before, offset, edge=offset > 0)


def window_deck(cell, corner, entry, folder, snapshots, edge_name, before):
    """One job: the profile of one node, polarity and held inputs around one edge, with its reference."""
    tau_fall = entry.tau_fall_ps[0]
    first = reference_bench(cell, corner, entry, folder, snapshots, before)
    direction = "rising" if before == 0 else "falling"
    plan = qcrit.plan_text(entry, first, f", {edge_name} edge window at {tau_fall:g} ps, the clock {direction} at "
                                         f"{edge_time_ps(cell, corner):g} ps with a {timing.FAST_RAMP_PS:g} ps ramp, "
                                         f"the reference {reference_offset(cell, corner, entry.node, before):+g} ps "
                                         f"from it: {RULE}")
    start = qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, tau_fall)
    text = strike.Striker(first, plan, folder).first_strike(start, tau_fall)
    measure = partial(measure_window, cell=cell, corner=corner, entry=entry, folder=str(folder),
                      snapshots=_frozen_snapshots(snapshots, cell, corner, entry, before), edge_name=edge_name,
                      before=before, plan=plan)
    return pool.Deck(name=f"{cell.name}/{corner.name}/window/{entry.label}_{edge_name}", text=text,
                     files=first.files(), measure=measure, measure_modules=qcrit.QCRIT_MODULES + (str(WINDOW_MODULE),),
                     points=len(SWEEP_PS) + 1)


WINDOW_MODULE = Path(__file__).resolve()


def _frozen_snapshots(snapshots, cell, corner, entry, before):
    """The two snapshot records of a profile's held state, for the job."""
    load = strike.bench_load_ff(cell)
    names = [strike.HeldState(cell, corner, load, stored, before, strike.STEP_PS, entry.held, False).name
             for stored in (0, 1)]
    return tuple((name, snapshots[name]) for name in names)


def measure_window(run_dir, deck, *, cell, corner, entry, folder, snapshots, edge_name, before, plan):
    """The reference, then the critical charge and the peak strike at every sweep time, then the added points."""
    snapshots = dict(snapshots)
    tau_fall = entry.tau_fall_ps[0]
    cpu_s = 0.0
    runs = 0

    def striker_at(offset):
        bench = edge_bench(cell, corner, entry, Path(folder), snapshots, before, offset)
        return strike.Striker(bench, plan, run_dir)

    def point_at(offset, first_fc):
        nonlocal cpu_s, runs
        striker = striker_at(offset)
        try:
            found = qcrit.search(striker, tau_fall, min(first_fc, ceiling), ceiling=ceiling)
            peak = bool(striker.upsets(min(qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, tau_fall),
                                           CHARGE_LIMIT_FC), tau_fall))
        except MeasureError as err:
            # a run that fails is the point's error, never a value, and the sweep goes on
            found, peak = {"qcrit_fc": None, "low_fc": None, "high_fc": None, "status": "failed",
                           "reason": str(err).splitlines()[0]}, False
        cpu_s += striker.cpu_s
        runs += striker.runs
        return {"time_ps": offset, "qcrit_fc": found["qcrit_fc"], "low_fc": found["low_fc"],
                "high_fc": found["high_fc"], "status": found["status"], "reason": found["reason"],
                "peak_upsets": peak}

    try:
        # the reference, the job's own first strike
        offset = reference_offset(cell, corner, entry.node, before)
        striker = strike.Striker(reference_bench(cell, corner, entry, Path(folder), snapshots, before), plan, run_dir)
        striker.first_text = deck.text
        reference = qcrit.search(striker, tau_fall, qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, tau_fall))
        cpu_s += striker.cpu_s
        runs += striker.runs
        start = reference["qcrit_fc"] or qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, tau_fall)
        if reference["qcrit_fc"] is None:
            return {"reference": {**reference, "time_ps": offset}, "points": [], "stored_state": striker.bench.stored,
                    "cpu_s": cpu_s, "runs": runs}
        ceiling = min(CEILING * reference["qcrit_fc"], CHARGE_LIMIT_FC)

        # the sweep, each search started from the point before it
        points = []
        for time in SWEEP_PS:
            point = point_at(time, start)
            points.append(point)
            start = point["qcrit_fc"] or start

        # points where a crossing falls between charges far apart
        for _ in range(REFINE_ROUNDS):
            if reference["qcrit_fc"] is None or any(p["status"] not in ("found", "out of reach") for p in points):
                break
            added = refinements([p["time_ps"] for p in points], [charge_of(p) for p in points],
                                reference["qcrit_fc"])
            if not added:
                break
            for time in added:
                neighbour = min(points, key=lambda p: abs(p["time_ps"] - time))
                points.append(point_at(time, neighbour["qcrit_fc"] or start))
            points.sort(key=lambda p: p["time_ps"])
    except IntegrityError as err:
        return {"integrity": str(err)}
    return {"reference": {**reference, "time_ps": offset}, "points": points, "stored_state": striker.bench.stored,
            "cpu_s": cpu_s, "runs": runs}


def window_decks(cell, corner, strikes, folder, snapshots):
    """Every profile job of a unit: each strike of the spec around each edge its node is swept around."""
    entries = strikes.of(cell.name) if strikes else ()
    return [window_deck(cell, corner, entry, folder, snapshots, edge_name, before)
            for entry in entries for edge_name, before in swept_edges(cell, entry.node)]


def window_key(cell, corner, entry, edge_name):
    return f"window:{qcrit_key(cell.name, corner.name, entry.node, entry.polarity, entry.held)[len('qcrit:'):]}/" \
           f"{edge_name}"


def assemble(cell, corner, strikes, results):
    """The profiles of a unit, its misses by key, and the integrity errors of its jobs."""
    entries = [(entry, edge_name, before) for entry in (strikes.of(cell.name) if strikes else ())
               for edge_name, before in swept_edges(cell, entry.node)]
    integrity = [r.values["integrity"] for r in results if r.values and "integrity" in r.values]
    if integrity:
        return [], {}, integrity
    profiles = []
    misses = {}
    for (entry, edge_name, before), result in zip(entries, results):
        key = window_key(cell, corner, entry, edge_name)
        if result.error:
            misses[key] = f"{result.name}: {result.error.splitlines()[0]}"
            continue
        values = result.values
        reference = values["reference"]
        failed = [f"{p['time_ps']:+g} ps {p['status']} ({p['reason']})" for p in values["points"]
                  if p["status"] not in ("found", "out of reach")]
        if reference["status"] != "found":
            failed.insert(0, f"reference at {reference['time_ps']:+g} ps {reference['status']} "
                             f"({reference['reason']})")
        if failed:
            misses[key] = "sweep not completed: " + "; ".join(failed)
            continue
        clock_edge = "rise" if before == 0 else "fall"
        peak_fc = min(qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, entry.tau_fall_ps[0]), CHARGE_LIMIT_FC)
        profiles.append({"cell": cell.name, "node": entry.node, "polarity": entry.polarity, "when": entry.when,
                         "edge": edge_name, "clock_edge": clock_edge, "stored_state": values["stored_state"],
                         "output_load_ff": strike.bench_load_ff(cell), "peak_fc": peak_fc,
                         "tau_fall_ps": entry.tau_fall_ps[0],
                         "reference_fc": reference["qcrit_fc"], "reference_time_ps": reference["time_ps"],
                         "run": f"deck {result.key[:16]}",
                         "points": [{key: p[key] for key in ("time_ps", "qcrit_fc", "low_fc", "high_fc", "status",
                                                             "peak_upsets")} for p in values["points"]]})
    return profiles, misses, []


# the direct-strike check of a written profile: at its smallest critical charge, the written value plus the
# tolerance must upset and minus it must not

def smallest_point(profile):
    """The found point of a profile with the least critical charge, the earliest where two tie."""
    found = [point for point in profile["points"] if point["status"] == "found"]
    if not found:
        raise WindowError(f"{profile['cell']} {profile_label(profile)}: no point with a critical charge")
    return min(found, key=lambda point: (point["qcrit_fc"], point["time_ps"]))


def entry_of(strikes, profile):
    """The strike of the spec that a written profile belongs to."""
    for entry in strikes.of(profile["cell"]):
        if (entry.node, entry.polarity, entry.when) == (profile["node"], profile["polarity"], profile["when"]):
            return entry
    raise WindowError(f"{profile['cell']} {profile_label(profile)}: no strike of the spec gives this profile")


def dip(profile):
    """How far the profile's smallest critical charge lies below its reference, as a share of it."""
    return 1 - smallest_point(profile)["qcrit_fc"] / profile["reference_fc"]


def checked_profiles(cells, profiles, flops):
    """The profiles that the direct-strike check strikes: for each of the named flip-flops, its slave profile
    around the inactive edge with the deepest dip below its reference, the earliest in the file where two tie."""
    by_name = {cell.name: cell for cell in cells}
    chosen = []
    for name in flops:
        storage = dict(by_name[name].storage)
        slaves = [profile for profile in profiles if profile["cell"] == name and profile["edge"] == "inactive"
                  and storage.get(profile["node"]) == "slave"
                  and any(point["status"] == "found" for point in profile["points"])]
        if not slaves:
            raise WindowError(f"no slave profile around the inactive edge for {name}")
        chosen.append(max(slaves, key=lambda profile: (dip(profile), -slaves.index(profile))))
    return chosen


def check_states(cell, corner, entry, profile):
    before = dict(swept_edges(cell, entry.node))[profile["edge"]]
    return window_states(cell, corner, [entry]), before


def check_deck(cell, corner, entry, profile, folder, snapshots):
    """One job: the two direct strikes at a profile's smallest critical charge, and two at its reference."""
    _, before = check_states(cell, corner, entry, profile)
    point = smallest_point(profile)
    tau_fall = float(profile["tau_fall_ps"])
    bench = edge_bench(cell, corner, entry, folder, snapshots, before, point["time_ps"])
    reference = reference_bench(cell, corner, entry, folder, snapshots, before)
    margin = qcrit.tolerance_fc(point["qcrit_fc"])
    plan = qcrit.plan_text(entry, bench, f", direct strikes at {point['time_ps']:+g} ps from the {profile['edge']} "
                                         f"edge, {point['qcrit_fc']:.5g} fC plus and minus {margin:.3g} fC, and at "
                                         f"the reference {profile['reference_fc']:.5g} fC")
    text = strike.Striker(bench, plan, folder).first_strike(0.0, tau_fall)
    measure = partial(measure_check, bench=bench, reference=reference, plan=plan, charge_fc=point["qcrit_fc"],
                      reference_fc=float(profile["reference_fc"]), tau_fall=tau_fall)
    return pool.Deck(name=f"{cell.name}/{corner.name}/window_check/{entry.label}_{profile['edge']}", text=text,
                     files=bench.files(), measure=measure, measure_modules=qcrit.QCRIT_MODULES + (str(WINDOW_MODULE),),
                     points=1)


def measure_check(run_dir, deck, *, bench, reference, plan, charge_fc, reference_fc, tau_fall):
    """The no-strike run of the job's own deck gives the baseline; then the strikes at the smallest point and at
    the reference, each plus and minus the tolerance."""
    striker = strike.Striker(bench, plan, run_dir)
    striker.first_text = deck.text
    opaque = strike.Striker(reference, plan, run_dir)
    try:
        striker.baseline(tau_fall)
        result = qcrit.playback(striker, tau_fall, charge_fc)
        at_reference = qcrit.playback(opaque, tau_fall, reference_fc)
    except IntegrityError as err:
        return {"integrity": str(err)}
    reasons = [text for text in (result["reason"], at_reference["reason"] and f"at the reference: "
                                 f"{at_reference['reason']}") if text]
    return {**result, "passed": result["passed"] and at_reference["passed"], "reason": "; ".join(reasons),
            "reference": at_reference, "cpu_s": striker.cpu_s + opaque.cpu_s, "runs": striker.runs + opaque.runs}


def rebuilt_differences(built, committed, cell_name):
    """Where a rebuilt unit's window rows differ from the committed rows of its cell: every row must come out the
    same, text for text, since the decks are the same, but for the run, whose cache key covers the measuring code
    too."""
    mine = [row for row in committed if row["cell"] == cell_name]
    if any(row["cell"] != cell_name for row in built):
        return [f"rebuilt rows of another cell than {cell_name}"]
    if not mine:
        return [f"{cell_name} has no committed window rows"]
    problems = []
    for number, (new, old) in enumerate(zip(built, mine), 1):
        changed = [f"{column} {old[column]!r} -> {new[column]!r}" for column in COLUMNS
                   if column != "run" and new[column] != old[column]]
        if changed:
            problems.append(f"{cell_name} row {number} ({new['node']} {new['polarity']} {new['edge']} at "
                            f"{new['time_ps']} ps): {', '.join(changed)}")
    if len(built) != len(mine):
        problems.append(f"{cell_name}: {len(built)} rebuilt rows against {len(mine)} committed")
    return problems
