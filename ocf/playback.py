"""Checks of the written critical-charge model"""

import json
import os
import statistics
import sys
from pathlib import Path

from ocf import liberty, misses, pool, qcrit, specs


class PlaybackError(Exception):
    pass


def written_groups(library, cells):
    """The critical-charge groups of every cell of a merged library, by cell name."""
    path = Path(library)
    if not path.is_file():
        raise PlaybackError(f"{path}: library is missing")
    text = path.read_text()
    found = {}
    for cell in cells:
        if f"cell ({cell.name})" not in text:
            continue
        groups = liberty.read_qcrit(path, cell.name)
        if groups:
            found[cell.name] = groups
    return found


def expected_groups(strikes, cells, corner, pending):
    """The groups the spec asks of each cell at a corner, less those the pending list leaves out."""
    listed = set(pending)
    expected = {}
    for cell in cells:
        if f"ocf:liberty:{cell.name}/{corner}/present" in listed:
            continue
        for entry in strikes.of(cell.name):
            if specs.qcrit_key(cell.name, corner, entry.node, entry.polarity, entry.held) not in listed:
                expected.setdefault(cell.name, set()).add(entry.label)
    return expected


def plan(cells, corners, strikes, libraries, build, pending, workers):
    """The playback job of every written group and the claim job of every written claim, on the snapshots of their
    held states, and the problems found before any strike: a library without the groups that the spec and the
    pending list call for, and a group whose snapshot breaks a rule."""
    by_name = {cell.name: cell for cell in cells}
    problems = []
    at = max(strikes.unseen_tau_fall_ps)
    written = []
    for corner in corners:
        found = written_groups(Path(libraries) / f"ocf_{corner.name}.lib", cells)
        for name, wanted in sorted(expected_groups(strikes, cells, corner.name, pending).items()):
            have = {specs.strike_label(group["node"], group["polarity"], group["held"])
                    for group in found.get(name, [])}
            for label in sorted(wanted - have):
                problems.append(f"{name} at {corner.name}: no group {label} in the library and no "
                                f"pending row for it")
        written += [(by_name[name], corner, group) for name, groups in sorted(found.items()) for group in groups]

    # the snapshots of every group's held state, then the strikes
    snapshots = qcrit.take_snapshots([state for cell, corner, group in written
                                      for state in qcrit.group_states(cell, corner, group)], build, workers)
    decks = []
    folder = Path(build) / "netlists"
    for cell, corner, group in written:
        try:
            planned = [qcrit.check_deck(cell, corner, group, folder, "playback", snapshots, at)]
            if group["rises"]:
                planned.append(qcrit.check_deck(cell, corner, group, folder, "claim", snapshots))
        except qcrit.IntegrityError as err:
            problems.append(str(err))
            continue
        decks += planned
    return decks, problems


def verdicts(decks, results):
    """Each job's line and whether it failed; an integrity error, a failed run or a failed check all fail."""
    lines = []
    failed = 0
    for deck, result in zip(decks, results):
        if result.error:
            lines.append(f"{deck.name}: FAIL, the job did not run ({result.error.splitlines()[0]})")
            failed += 1
        elif "integrity" in result.values:
            lines.append(f"{deck.name}: FAIL, {result.values['integrity']}")
            failed += 1
        elif not result.values["passed"]:
            lines.append(f"{deck.name}: FAIL, {result.values['reason']}")
            failed += 1
        else:
            what = (f"model {result.values['model_fc']:.4g} fC at {result.values['tau_fall_ps']:g} ps"
                    if "model_fc" in result.values
                    else "claim at {:g} and {:g} ps".format(*result.values["pair_ps"]))
            lines.append(f"{deck.name}: pass, {what}")
    return lines, failed


def unseen_plan(cells, corners, strikes, committed, build, workers):
    """The direct bisections at the unseen fall constants of every committed group, on the snapshots of their held
    states."""
    by_name = {cell.name: cell for cell in cells}
    written = []
    for corner in corners:
        for name, cell in by_name.items():
            path = Path(committed) / corner.name / f"{name}.lib"
            if not path.is_file() or not strikes.of(name):
                continue
            written += [(cell, corner, group) for group in liberty.read_qcrit(path, name)]
    snapshots = qcrit.take_snapshots([state for cell, corner, group in written
                                      for state in qcrit.group_states(cell, corner, group)], build, workers)
    return [qcrit.unseen_deck(cell, corner, group, Path(build) / "netlists", strikes.unseen_tau_fall_ps, snapshots)
            for cell, corner, group in written]


def unseen_rows(decks, results):
    """One row per unseen point, and the problems of jobs that did not give one."""
    rows = []
    problems = []
    for deck, result in zip(decks, results):
        if result.error or "integrity" in result.values:
            problems.append(f"{deck.name}: {result.error or result.values['integrity']}")
            continue
        cell, corner, _, group = deck.name.split("/")
        for point in result.values["points"]:
            rows.append({"cell": cell, "corner": corner, "group": group, "tau_fall_ps": point["tau_fall_ps"],
                         "model_fc": point["model_fc"], "qcrit_fc": point["qcrit_fc"], "error": point["error"],
                         "within": point["within"], "status": point["status"], "reason": point["reason"]})
    return rows, problems


def unseen_summary(rows):
    """Worst and median error of the unseen points per corner, the misses counted apart."""
    summary = {}
    for corner in sorted({row["corner"] for row in rows}):
        errors = [row["error"] for row in rows if row["corner"] == corner and row["error"] is not None]
        worst = max(errors, key=abs, default=None)
        summary[corner] = {"points": len(errors), "worst": worst,
                           "median": statistics.median([abs(e) for e in errors]) if errors else None,
                           "outside": sum(1 for row in rows if row["corner"] == corner and row["within"] is False),
                           "not found": sum(1 for row in rows if row["corner"] == corner and row["error"] is None)}
    return summary


def _read(args):
    cells = specs.read_cells(args.cells)
    strikes = specs.read_strikes(args.strikes, cells)
    corners = specs.choose(specs.read_corner_files(args.corners), args.corner, ", ".join(args.corners), "corner")
    return specs.choose(cells, args.cell, args.cells, "cell"), strikes, corners


def _workers(value):
    return value or max(1, len(os.sched_getaffinity(0)))


def command(args):
    cells, strikes, corners = _read(args)
    pending = [key for key, _ in misses.read_pending(args.pending)]
    build = Path(args.build)
    workers = _workers(args.workers)
    decks, problems = plan(cells, corners, strikes, args.libs, build, pending, workers)
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs")
    lines, failed = verdicts(decks, results)
    for line in problems + lines:
        print(f"playback: {line}", file=sys.stderr)
    record = build / "reports" / "playback.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"problems": problems, "lines": lines}, indent=1) + "\n")
    total = failed + len(problems)
    print(f"playback: {len(decks)} jobs, {failed} failed, {len(problems)} problems before any strike"
          + (" (playback failed)" if total else ""), file=sys.stderr)
    if not decks and not problems:
        print("playback: no written model to play back", file=sys.stderr)
        return 1
    return 1 if total else 0


def unseen_command(args):
    cells, strikes, corners = _read(args)
    build = Path(args.build)
    workers = _workers(args.workers)
    try:
        decks = unseen_plan(cells, corners, strikes, args.committed, build, workers)
    except qcrit.IntegrityError as err:
        print(f"unseen: stopped: {err}", file=sys.stderr)
        return 3
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs")
    rows, problems = unseen_rows(decks, results)
    out = build / "reports" / "unseen.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    summary = unseen_summary(rows)
    out.write_text(json.dumps({"rows": rows, "problems": problems, "summary": summary}, indent=1) + "\n")
    for problem in problems:
        print(f"unseen: {problem}", file=sys.stderr)
    print("| corner | points | worst error | median of the errors' size | outside the tolerance | not found |")
    print("|---|---|---|---|---|---|")
    for corner, figures in summary.items():
        worst = "none" if figures["worst"] is None else f"{figures['worst']:+.2%}"
        median = "none" if figures["median"] is None else f"{figures['median']:.2%}"
        print(f"| {corner} | {figures['points']} | {worst} | {median} | {figures['outside']} | {figures['not found']} |")
    return 1 if problems else 0


def _common(parser):
    parser.add_argument("--cells", default="cells.toml")
    parser.add_argument("--strikes", default="strikes/default.toml")
    parser.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    parser.add_argument("--corner", nargs="*", help="only these corners")
    parser.add_argument("--cell", nargs="*", help="only these cells")
    parser.add_argument("--workers", type=int, default=0, help="0 for every core")


def add_parser(subparsers):
    parser = subparsers.add_parser("playback", help="strike every written critical-charge model at its unseen "
                                                     "fall constant, and every rise claim")
    _common(parser)
    parser.add_argument("--libs", default="build/lib", help="folder of the merged libraries")
    parser.add_argument("--pending", default="signoff/pending")
    parser.set_defaults(func=command)
    unseen = subparsers.add_parser("unseen", help="critical charge at the unseen fall constants by direct "
                                                  "bisection, against the committed model")
    _common(unseen)
    unseen.add_argument("--committed", default="lib", help="folder of the per-cell libraries to check, one folder "
                                                           "per corner, a build folder's lib/ for a corner of your own")
    unseen.set_defaults(func=unseen_command)
