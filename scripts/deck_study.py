#!/usr/bin/env python3
"""Deck speed study"""

import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

from joblib import Parallel, delayed

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocf import bisect, characterise, compare, constraints, kit, liberty, measure, pool, specs, timing  # noqa: E402
from ocf.raw import read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R")
CORNERS = ("tt_0p70v_25c", "ss_0p63v_m40c")
SLEWS_PS = (5, 320)

# ngspice's own chgtol and trtol stand for "no tolerance set"
SETTINGS = {
    "before": {"step": 1, "chgtol": 1e-14, "trtol": 7, "interpolation": "linear"},
    "before_constraint": {"step": 2, "chgtol": 1e-14, "trtol": 7, "interpolation": "linear"},
    "step5": {"step": 5, "chgtol": 1e-14, "trtol": 7, "interpolation": "linear"},
    "step10": {"step": 10, "chgtol": 1e-14, "trtol": 7, "interpolation": "linear"},
    "step20": {"step": 20, "chgtol": 1e-14, "trtol": 7, "interpolation": "linear"},
    "cubic1": {"step": 1, "chgtol": 1e-14, "trtol": 7, "interpolation": "cubic"},
    "cubic5": {"step": 5, "chgtol": 1e-14, "trtol": 7, "interpolation": "cubic"},
    "tolerance20": {"step": 20, "chgtol": 1e-18, "trtol": 1, "interpolation": "linear"},
    "tolerance20_trtol7": {"step": 20, "chgtol": 1e-18, "trtol": 7, "interpolation": "cubic"},
    "tolerance20_trtol1": {"step": 20, "chgtol": 1e-18, "trtol": 1, "interpolation": "cubic"},
    "adopted": {"step": 20, "chgtol": 1e-18, "trtol": None, "interpolation": "cubic"},
    "tolerance20_trtol05": {"step": 20, "chgtol": 1e-18, "trtol": 0.5, "interpolation": "cubic"},
    "tolerance10": {"step": 10, "chgtol": 1e-18, "trtol": 1, "interpolation": "cubic"},
    "tolerance20_trtol2": {"step": 20, "chgtol": 1e-18, "trtol": 2, "interpolation": "cubic"},
    "tolerance20_trtol3": {"step": 20, "chgtol": 1e-18, "trtol": 3, "interpolation": "cubic"},
    "chgtol17": {"step": 20, "chgtol": 1e-17, "trtol": 1, "interpolation": "cubic"},
    "chgtol19": {"step": 20, "chgtol": 1e-19, "trtol": 1, "interpolation": "cubic"},
    "tolerance50": {"step": 50, "chgtol": 1e-18, "trtol": 1, "interpolation": "cubic"},
    "tolerance100": {"step": 100, "chgtol": 1e-18, "trtol": 1, "interpolation": "cubic"},
}
REPEATS = 2
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


DECK_TRTOL = (timing.TRUNCATION_TOLERANCE, constraints.TRUNCATION_TOLERANCE)
SETTLE_ALLOWANCE = (timing.SETTLE_BASE_PS, timing.SETTLE_PS_PER_FF)


def setup(setting):
    """Deck constants and output interpolation of one setting, set in this process."""
    values = SETTINGS[setting]
    timing.LARGEST_STEP_PS = values["step"]
    timing.CHARGE_TOLERANCE_C = values["chgtol"]
    # the adopted setting keeps each deck's own trtol
    trtol = DECK_TRTOL if values["trtol"] is None else (values["trtol"], values["trtol"])
    timing.TRUNCATION_TOLERANCE, constraints.TRUNCATION_TOLERANCE = trtol

    # the output's crossings take the setting's interpolation, the clock's stay linear
    def forced(function):
        def call(*args, **keywords):
            if "interpolation" in keywords:
                keywords["interpolation"] = values["interpolation"]
            return function(*args, **keywords)
        return call
    timing.crossing = forced(measure.crossing)
    timing.slew = forced(measure.slew)
    constraints.crossings = forced(measure.crossings)


def units():
    cells = {cell.name: cell for cell in specs.read_cells(ROOT / "cells.toml")}
    corners = {corner.name: corner for corner in specs.read_corner_files(
        [ROOT / "corners/reference.toml", ROOT / "corners/default.toml"])}
    return [(cells[c], corners[k]) for c in CELLS for k in CORNERS]


def thresholds(corner):
    return liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library(corner.process)))


def clk2q_point(cell, corner, slew, load, setting, folder):
    setup(setting)
    netlist = characterise.write_netlist(cell, folder.parent / "netlists")
    return timing.clk2q_deck(cell, corner, netlist, thresholds(corner), [slew], [load], "study")


def run_deck(deck, folder, stop_ps=None):
    """CPU time of one ngspice run, the deck's measurement when it ran to its own stop."""
    text = deck.text
    if stop_ps is not None:
        text = re.sub(r"^(\s*)let stop = .*$", rf"\g<1>let stop = {stop_ps * 1e-12:.12g}", text, count=1, flags=re.M)
        text = re.sub(r"^(tran \S+) \S+", rf"\g<1> {stop_ps * 1e-12:.12g}", text, count=1, flags=re.M)
    pool._stage(folder, replace(deck, text=text), kit.osdi_path().resolve())
    returncode, cpu_s, _ = pool._simulate(folder)
    output = (folder / "ngspice.out").read_text(errors="replace").splitlines()
    problem = pool._failure(output, returncode, ())
    if problem or stop_ps is not None or deck.measure is None:
        return {"cpu_s": cpu_s, "error": problem}
    return {"cpu_s": cpu_s, "error": None, "values": deck.measure(folder, deck)}


def point_job(cell, corner, slew, load, setting, phases, folder):
    """One point at one setting; with phases, also the runs cut at each phase's end."""
    deck = clk2q_point(cell, corner, slew, load, setting, folder)
    whole = run_deck(deck, folder)
    row = {"cell": cell.name, "corner": corner.name, "slew_ps": slew, "load_ff": load, "setting": setting,
           "cpu_s": whole["cpu_s"], "error": whole["error"]}
    if whole["error"]:
        return row
    point = whole["values"]["points"][0]
    row.update({name: point[name] for name in TABLE_NAMES})
    if not phases:
        return row

    # cut the run after its first picosecond (start-up), at the end of the write, of each measured edge and of the quiet time between them
    settle = timing.settle_ps(corner, load)
    times = timing.clk2q_times(slew, settle)
    ramp = slew / 0.8
    used = point["settle_used_ps"]
    cuts = {"start": 1, "write": times["t3"], "edge1": times["t3"] + ramp + used, "quiet": times["t5"],
            "edge0": times["t5"] + ramp + used}
    # CPU time of a run varies by a few tenths of a second, so each cut takes the less of two runs
    cpu = {name: min(run_deck(deck, folder, stop)["cpu_s"] for _ in range(REPEATS)) for name, stop in cuts.items()}
    whole["cpu_s"] = min([whole["cpu_s"]] + [run_deck(deck, folder)["cpu_s"] for _ in range(REPEATS - 1)])
    row["cpu_s"] = whole["cpu_s"]
    row["phases"] = {
        "start": cpu["start"],
        "write": cpu["write"] - cpu["start"],
        "edges": (cpu["edge1"] - cpu["write"]) + (cpu["edge0"] - cpu["quiet"]),
        "settle": (cpu["quiet"] - cpu["edge1"]) + (whole["cpu_s"] - cpu["edge0"]),
    }
    return row


def settle_from_slews(points, scale, factor):
    """Settle allowance (base and per fF, before the corner's scale) that covers factor times the delay plus slew
    of each point."""
    need = {p["load_ff"]: factor * max(p["cell_rise"] + p["rise_transition"], p["cell_fall"] + p["fall_transition"])
            for p in points}
    loads = sorted(need)
    per_ff = max(0.0, (need[loads[-1]] - need[loads[0]]) / (loads[-1] - loads[0]))
    base = max(need[c] - per_ff * c for c in loads)
    return base / scale, per_ff / scale


def row_job(cell, corner, slew, setting, folder, measured=None, factor=2.0):
    """One slew row of seven loads at one setting; with measured points, the settle window taken from them."""
    setup(setting)
    timing.SETTLE_BASE_PS, timing.SETTLE_PS_PER_FF = SETTLE_ALLOWANCE
    if measured is not None:
        timing.SETTLE_BASE_PS, timing.SETTLE_PS_PER_FF = settle_from_slews(measured, timing.settle_scale(corner), factor)
    netlist = characterise.write_netlist(cell, folder.parent / "netlists")
    deck = timing.clk2q_deck(cell, corner, netlist, thresholds(corner), [slew], timing.loads_ff(cell.drive), "study")
    whole = run_deck(deck, folder)
    return {"cell": cell.name, "corner": corner.name, "slew_ps": slew,
            "setting": setting if measured is None else f"{setting}, settle {factor:g} x (delay + slew)", "cpu_s": whole["cpu_s"],
            "error": whole["error"], "points": whole.get("values", {}).get("points"),
            "settle_base_ps": timing.SETTLE_BASE_PS, "settle_per_ff_ps": timing.SETTLE_PS_PER_FF}


def grid_errors(rows, reference):
    """Largest delay and slew difference of each setting's whole grid from the reference libraries, and its CPU time."""
    cells = {cell.name: cell for cell, _ in units()}
    tables = {}
    summary = {}
    for row in rows:
        unit = (row["cell"], row["corner"])
        if unit not in tables:
            tables[unit] = compare.tables(Path(reference) / row["corner"] / f"{row['cell']}.lib", cells[row["cell"]])
        entry = summary.setdefault(row["setting"], {"cpu_s": 0.0, "points": 0, "errors": 0, "delay": (0.0, None),
                                                    "slew": (0.0, None)})
        entry["cpu_s"] += row["cpu_s"]
        if row["error"]:
            entry["errors"] += 1
            continue
        for point in row["points"]:
            entry["points"] += 1
            for name in TABLE_NAMES:
                index_1, index_2, values = tables[unit][name]
                was = values[index_1.index(point["slew_ps"])][index_2.index(point["load_ff"])]
                error = 100 * (point[name] / was - 1)
                kind = "delay" if name.startswith("cell") else "slew"
                if abs(error) > abs(entry[kind][0]):
                    entry[kind] = (error, f"{row['cell'].split('_')[0]} {row['corner']} {name} at "
                                          f"({point['slew_ps']:g}, {point['load_ff']:g})")
    print("| setting | points | failed decks | CPU (s) | CPU per point (s) | largest delay difference | "
          "largest slew difference |")
    print("|---|---|---|---|---|---|---|")
    for setting, entry in summary.items():
        points = max(entry["points"], 1)
        print(f"| {setting} | {entry['points']} | {entry['errors']} | {entry['cpu_s']:.0f} | "
              f"{entry['cpu_s'] / points:.2f} | {entry['delay'][0]:+.3f}% ({entry['delay'][1]}) | "
              f"{entry['slew'][0]:+.3f}% ({entry['slew'][1]}) |")


def trial_job(cell, corner, data_slew, clock_slew, setting, folder):
    """CPU time of one constraint trial at its generous setup, whole and cut at the end of the write."""
    setup(setting)
    netlist = characterise.write_netlist(cell, folder.parent / "netlists")
    bench = constraints.Bench(cell, corner, thresholds(corner), data_slew, clock_slew, 1)
    text, times = constraints.trial_text(bench.template("study"), bench, bench.generous_ps())
    deck = pool.Deck(name="study", text=text, files=timing._deck_files(netlist, corner), measure=None)
    whole = run_deck(deck, folder)
    whole["cpu_s"] = min([whole["cpu_s"]] + [run_deck(deck, folder)["cpu_s"] for _ in range(REPEATS - 1)])
    start = {"cpu_s": min(run_deck(deck, folder, 1)["cpu_s"] for _ in range(REPEATS))}
    write = {"cpu_s": min(run_deck(deck, folder, times["quiet"])["cpu_s"] for _ in range(REPEATS))}
    return {"cell": cell.name, "corner": corner.name, "data_slew_ps": data_slew, "clock_slew_ps": clock_slew,
            "setting": setting, "cpu_s": whole["cpu_s"], "error": whole["error"],
            "phases": {"start": start["cpu_s"], "write": write["cpu_s"] - start["cpu_s"],
                       "edges": whole["cpu_s"] - write["cpu_s"]}}


def replay(low, high, start, step):
    """Trials of one point's search, the reference included, on a cell whose threshold lies mid-bracket."""
    threshold = (low + high) / 2
    outcome = bisect.offset(lambda x: x >= threshold, start, step, constraints.WIDTH_PS, constraints.BRACKET_LIMIT,
                            constraints.BISECT_LIMIT)
    return 1 + len(outcome.trials), outcome.high if outcome.found else None


def bracket_study(cache):
    """Trials per point of every cached constraint row, as run and replayed with other starts and steps."""
    corners = {corner.name: corner for _, corner in units()}
    corners.update({c.name: c for c in specs.read_corner_files(
        [ROOT / "corners/reference.toml", ROOT / "corners/default.toml"])})
    variants = {"as run": (1.0, True), "step halved": (0.5, True), "step quartered": (0.25, True),
                "start 0 ps": (1.0, False), "start 0 ps, step halved": (0.5, False)}
    totals = {name: [0, 0, 0.0, 0] for name in ("run",) + tuple(variants)}
    for path in sorted(Path(cache).glob("*.json")):
        entry = json.loads(path.read_text())
        if "/constraint/" not in entry["name"] or "points" not in entry["values"]:
            continue
        corner = corners[entry["name"].split("/")[1]]
        step = constraints.STEP_PS * timing.settle_scale(corner)
        starts = {name: 0.0 for name in variants}
        for point in entry["values"]["points"]:
            if point["status"] != "found":
                continue
            totals["run"][0] += point["runs"]
            totals["run"][1] += 1
            for name, (scale, chained) in variants.items():
                runs, high = replay(point["low_ps"], point["high_ps"], starts[name], scale * step)
                totals[name][0] += runs
                totals[name][1] += 1
                if high is None:
                    totals[name][3] += 1
                else:
                    totals[name][2] = max(totals[name][2], abs(high - point["high_ps"]))
                if name == "as run" and runs != point["runs"]:
                    print(f"deck_study: {entry['name']} at data slew {point['data_slew_ps']:g} ps took "
                          f"{point['runs']} runs, replayed in {runs}", file=sys.stderr)
                if chained:
                    starts[name] = point["high_ps"]
    print("| search | points | runs per point | largest change of the written value | points not found |")
    print("|---|---|---|---|---|")
    for name, (runs, points, moved, lost) in totals.items():
        print(f"| {name} | {points} | {runs / points:.2f} | {moved:.3f} ps | {lost} |")


def snapshot_job(cell, corner, data_slew, clock_slew, folder):
    """One constraint trial as run, and again from every node's voltage after the write, set by .ic."""
    setup("adopted")
    netlist = characterise.write_netlist(cell, folder.parent / "netlists")
    bench = constraints.Bench(cell, corner, thresholds(corner), data_slew, clock_slew, 1)
    text, times = constraints.trial_text(bench.template("study"), bench, bench.generous_ps())
    files = timing._deck_files(netlist, corner)
    quiet = times["quiet"] * 1e-12

    def run(name, deck_text, raw):
        deck = pool.Deck(name="study", text=deck_text, files=files, measure=None)
        result = run_deck(deck, folder / name)
        result["cpu_s"] = min([result["cpu_s"]] + [run_deck(deck, folder / name)["cpu_s"] for _ in range(REPEATS - 1)])
        plot, = read_raw(folder / name / raw)
        return result, plot

    def delay(plot, start, stop):
        verdict = constraints.judge(plot["time"], plot["v(clk)"], plot["v(out)"], vdd=corner.vdd,
                                    clock_edge=cell.active_edge, out_edge=constraints.output_edge(cell, 1),
                                    clock_pct=50, out_pct=50, start=start, stop=stop, reference_ps=None, hold=False)
        return verdict.delay_ps

    # the trial as run
    whole, plot = run("whole", text, "constraint.raw")
    as_run = delay(plot, quiet, times["stop"] * 1e-12)

    # the write alone, every node saved at its end
    write = text.replace(".save v(clk) v(d) v(out)", ".save all")
    write = re.sub(r"^tran (\S+) \S+", rf"tran \g<1> {quiet:.12g}", write, count=1, flags=re.M)
    write = write.replace("write constraint.raw v(clk) v(d) v(out)", "write snapshot.raw all")
    snapshot, plot = run("write", write, "snapshot.raw")
    values = [f"v({name[2:-1]})={plot[name][-1]:.9g}" for name in plot.names
              if name.startswith("v(") and name[2:-1] not in ("vdd", "vss", "clk", "d")]

    # the trial from the snapshot, its clock and stop moved back by the write
    start = text.replace("t0={t2+tf+tw}", "t0=0")
    start = start.replace("vclk clk 0 pwl(0 {c0} {t1} {c0} {t1+tf} {c1} {t2} {c1} {t2+tf} {c0} {tc-trc/2}",
                          "vclk clk 0 pwl(0 {c0} {tc-trc/2}")
    start = re.sub(r"^tran (\S+) (\S+)", lambda m: f"tran {m.group(1)} {float(m.group(2)) - quiet:.12g}", start,
                   count=1, flags=re.M)
    start = start.replace(".control", ".ic " + " ".join(values) + "\n.control", 1)
    from_snapshot, plot = run("snapshot", start, "constraint.raw")
    return {"cell": cell.name, "corner": corner.name, "data_slew_ps": data_slew, "clock_slew_ps": clock_slew,
            "nodes": len(values), "cpu_s": whole["cpu_s"], "write_cpu_s": snapshot["cpu_s"],
            "from_snapshot_cpu_s": from_snapshot["cpu_s"], "delay_ps": as_run,
            "from_snapshot_delay_ps": delay(plot, 0.0, times["stop"] * 1e-12 - quiet)}


def plan(settings, phases):
    jobs = []
    for cell, corner in units():
        loads = timing.loads_ff(cell.drive)
        for setting in settings:
            for slew in SLEWS_PS:
                for load in (loads[0], loads[-1]):
                    jobs.append((cell, corner, slew, load, setting, phases))
    return jobs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=("profile", "levers", "trials", "bracket", "grid", "snapshot"))
    parser.add_argument("--reference", type=Path, help="libraries made at the fixed 1 ps step, for the grid study")
    parser.add_argument("--measured", type=Path, help="rows.json of an earlier grid study, whose points set the settle "
                                                      "windows of this one")
    parser.add_argument("--settle-factor", type=float, default=2.0,
                        help="settle window as this many times the measured delay plus slew")
    parser.add_argument("--cache", type=Path, default=ROOT / "build" / "cache")
    parser.add_argument("--settings", nargs="+", default=None)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    args = parser.parse_args()
    if args.study == "bracket":
        bracket_study(args.cache)
        return
    folder = args.out / args.study
    folder.mkdir(parents=True, exist_ok=True)

    if args.study == "grid":
        settings = args.settings or ["adopted"]
        measured = {}
        if args.measured:
            for row in json.loads(args.measured.read_text()):
                if row["setting"] == "adopted" and not row["error"]:
                    measured[(row["cell"], row["corner"], row["slew_ps"])] = row["points"]
        jobs = [(cell, corner, slew, setting) for cell, corner in units() for setting in settings
                for slew in timing.SLEWS_PS]
        work = (delayed(row_job)(*job, folder / f"run{index}",
                                 measured[(job[0].name, job[1].name, job[2])] if args.measured else None,
                                 args.settle_factor)
                for index, job in enumerate(jobs))
    elif args.study == "snapshot":
        jobs = [(cell, corner, s, s) for cell, corner in units() for s in SLEWS_PS]
        work = (delayed(snapshot_job)(*job, folder / f"run{index}") for index, job in enumerate(jobs))
    elif args.study == "trials":
        settings = args.settings or ["before_constraint", "adopted"]
        jobs = [(cell, corner, s, s, setting) for cell, corner in units() for setting in settings for s in SLEWS_PS]
        work = (delayed(trial_job)(*job, folder / f"run{index}") for index, job in enumerate(jobs))
    else:
        settings = args.settings or (["before", "adopted"] if args.study == "profile" else list(SETTINGS))
        jobs = plan(settings, args.study == "profile")
        work = (delayed(point_job)(*job, folder / f"run{index}") for index, job in enumerate(jobs))
    rows = []
    for row in Parallel(n_jobs=args.workers, return_as="generator_unordered")(work):
        print(json.dumps(row), flush=True)
        rows.append(row)
    (folder / "rows.json").write_text(json.dumps(rows, indent=1) + "\n")
    if args.study == "grid":
        grid_errors(rows, args.reference)
    print(f"deck_study: {len(rows)} rows in {folder / 'rows.json'}", file=sys.stderr)


if __name__ == "__main__":
    main()
