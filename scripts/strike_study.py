#!/usr/bin/env python3
"""Speed study of the strike bench"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python scripts/strike_study.py"
CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R")
CORNERS = ("tt_0p70v_25c", "ss_0p63v_m40c")
SPECS = ("corners/reference.toml", "corners/default.toml")
UNSEEN_PS = (15, 50)
RATIO_GOAL = 0.5
CHANGE_BOUND = 0.005
# the CI lines of the critical charge, by the kinds of deck that make them
LINES = {"charge grid": ("qcrit", "timestep", "snapshot"), "playback": ("playback",), "claims": ("claim",)}


def run(side, tree, build, arguments, workers):
    """One command of the project's tree, in its own folder, with its wall time."""
    command = [str(ROOT / ".venv/bin/python"), "-m", "ocf", "--build", str(build), *arguments,
               "--workers", str(workers)]
    print(f"strike study: {side}: {' '.join(command[3:])}", file=sys.stderr)
    started = time.monotonic()
    environment = dict(os.environ, PYTHONPATH=str(tree))
    done = subprocess.run(command, cwd=tree, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (Path(build) / "study.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(build) / "study.log").write_text(done.stdout)
    if done.returncode:
        raise SystemExit(f"strike study: {side}: {' '.join(arguments[:1])} exited {done.returncode}, see "
                         f"{build}/study.log")
    return time.monotonic() - started


def cache_cpu(build):
    """ngspice CPU time of every cached job, the job's own deck and its further runs, by (cell, corner, kind)."""
    totals = {}
    for path in Path(build, "cache").glob("*.json"):
        entry = json.loads(path.read_text())
        cell, corner, kind = entry["name"].split("/")[:3]
        totals[cell, corner, kind] = (totals.get((cell, corner, kind), 0.0) + entry["cpu_s"]
                                      + (entry["values"].get("cpu_s") or 0.0))
    return totals


def line_problem(old, new, where):
    """A CI line whose adopted decks cost more than the goal's share of today's, or that has no CPU time today."""
    ratio = new / old if old else math.inf
    return None if ratio <= RATIO_GOAL else f"{where}: new / old {ratio:.2f}, not at most {RATIO_GOAL:g}"


def charge_problem(old, new, where):
    """An unseen point whose charges by today's and the adopted decks differ by more than the bound, or that one
    of them did not find."""
    if old is None or new is None:
        return f"{where}: no charge found by the {'old' if old is None else 'adopted'} decks"
    if abs(new / old - 1) > CHANGE_BOUND:
        return f"{where}: {old:.5g} fC by the old decks, {new:.5g} fC by the adopted ones ({new / old - 1:+.2%})"
    return None


def unseen_charges(build):
    rows = json.loads(Path(build, "reports", "unseen.json").read_text())["rows"]
    return {(row["cell"], row["corner"], row["group"], row["tau_fall_ps"]): row["qcrit_fc"] for row in rows}


def side_runs(side, tree, build, workers, rebuilt):
    """The three lines of one side: the units' charge, playback and claims of the merged libraries, and the
    unseen points of the committed units."""
    corners = list(CORNERS)
    cpu = {}
    wall = {}

    # each unit's charge grid with its timestep check
    wall["charge grid"] = run(side, tree, build / "charge", ["rewrite", "--corners", *SPECS, "--corner", *corners,
                                                             "--cell", *CELLS, "--charge"], workers)
    cpu.update(cache_cpu(build / "charge"))

    # playback and claims of each merged library; one snapshot serves the playback and the claims of its state
    for corner in corners:
        extra = ["--rebuilt", str(build / "charge")] if rebuilt else []
        command = [str(ROOT / ".venv/bin/python"), "-m", "ocf", "--build", str(build / "play"), "merge",
                   "--corner", corner] + extra
        subprocess.run(command, cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)), check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    wall["playback and claims"] = run(side, tree, build / "play", ["playback", "--corners", *SPECS, "--corner", *corners,
                                                                   "--libs", str(build / "play" / "lib")], workers)
    played = cache_cpu(build / "play")
    cpu.update({key: value for key, value in played.items() if key[2] != "snapshot"})
    for (cell, corner, kind), value in played.items():
        if kind == "snapshot":
            cpu[cell, corner, "playback"] = cpu.get((cell, corner, "playback"), 0.0) + value

    # unseen points of the committed units, at their own load
    spec = build / "strikes_unseen.toml"
    text = (Path(tree) / "strikes/default.toml").read_text()
    spec.parent.mkdir(parents=True, exist_ok=True)
    spec.write_text(text.replace("unseen_tau_fall_ps = [15, 25, 50]",
                                 f"unseen_tau_fall_ps = [{', '.join(str(t) for t in UNSEEN_PS)}]"))
    wall["unseen points"] = run(side, tree, build / "unseen", ["unseen", "--corners", *SPECS, "--corner", *corners,
                                                               "--strikes", str(spec.resolve())], workers)
    return cpu, wall, unseen_charges(build / "unseen")


def main():
    parser = argparse.ArgumentParser(description="CPU time per CI line of the strike bench before and after, and "
                                                 "the charges of both at the same load")
    parser.add_argument("--old-tree", required=True, help="a checkout of the commit before the bench changed")
    parser.add_argument("--old-commit", required=True, help="that commit, for the record")
    parser.add_argument("--build", default="build/strike_study", help="folder of the study's runs")
    parser.add_argument("--workers", type=int, default=0, help="parallel ngspice runs, 0 for every core")
    parser.add_argument("--out", default="reports/strike_study.csv", help="CSV of every figure")
    args = parser.parse_args()
    workers = args.workers or len(os.sched_getaffinity(0))
    build = Path(args.build).resolve()
    # every figure comes from this run's own caches
    shutil.rmtree(build, ignore_errors=True)

    # today's decks at today's load, then the adopted decks at the largest load
    old_cpu, old_wall, old_unseen = side_runs("old", Path(args.old_tree).resolve(), build / "old", workers, False)
    new_cpu, new_wall, new_unseen = side_runs("new", ROOT, build / "new", workers, True)

    lines = [f"# Generated by {GENERATOR} (OpenCornerFlops), old decks of commit {args.old_commit}; do not edit.",
             "figure,cell,corner,what,old,new,ratio"]
    print("| corner | cell | CI line | old decks, CPU s | adopted decks, CPU s | new / old |")
    print("|---|---|---|---|---|---|")
    problems = []
    for corner in CORNERS:
        for cell in CELLS:
            for line, kinds in LINES.items():
                old = sum(old_cpu.get((cell, corner, kind), 0.0) for kind in kinds)
                new = sum(new_cpu.get((cell, corner, kind), 0.0) for kind in kinds)
                ratio = new / old if old else math.inf
                problem = line_problem(old, new, f"{cell} at {corner}, {line}")
                if problem:
                    problems.append(problem)
                lines.append(f"cpu_s,{cell},{corner},{line},{old:.1f},{new:.1f},{ratio:.3f}")
                print(f"| {corner} | {cell} | {line} | {old:.0f} | {new:.0f} | {ratio:.2f} |")

    # the same unseen points of the same committed values at the same load
    worst = 0.0
    for key in sorted(set(old_unseen) | set(new_unseen)):
        cell, corner, group, tau = key
        old, new = old_unseen.get(key), new_unseen.get(key)
        change = None if old is None or new is None else new / old - 1
        problem = charge_problem(old, new, f"{cell} at {corner}, {group} at {tau:g} ps")
        if problem:
            problems.append(problem)
        worst = max(worst, abs(change)) if change is not None else worst
        lines.append(f"qcrit_fc,{cell},{corner},{group} at {tau:g} ps,{old},{new},"
                     f"{'' if change is None else f'{1 + change:.5f}'}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"strike study: {len(old_unseen)} unseen points compared, largest change {worst:.2%}; wall old "
          f"{json.dumps({k: round(v) for k, v in old_wall.items()})}, new "
          f"{json.dumps({k: round(v) for k, v in new_wall.items()})} s on {workers} workers; written to {args.out}",
          file=sys.stderr)
    for problem in problems:
        print(f"strike study: outside the goal: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
