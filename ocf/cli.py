"""Command line"""

import argparse
import os
import shutil
import sys
from pathlib import Path

from ocf import characterise, kit, liberty, misses, pool, report, specs, timing


def _workers(value):
    if value:
        return value
    return max(1, len(os.sched_getaffinity(0)))


def _select(cells, corners, only_cells, only_corners):
    chosen_cells = [c for c in cells if not only_cells or c.name in only_cells]
    chosen_corners = [c for c in corners if not only_corners or c.name in only_corners]
    unknown = set(only_cells or ()) - {c.name for c in cells}
    unknown |= set(only_corners or ()) - {c.name for c in corners}
    if unknown:
        raise specs.SpecError(f"not in the spec: {', '.join(sorted(unknown))}")
    return [(cell, corner) for corner in chosen_corners for cell in chosen_cells]


def cmd_characterise(args):
    cells = specs.read_cells(args.cells)
    corners = []
    for path in args.corners:
        corners += specs.read_corners(path)
    units = _select(cells, corners, args.cell, args.corner)
    summaries = characterise.characterise(units, Path(args.build), _workers(args.workers))
    missed = sum(len(s["misses"]) for s in summaries)
    print(f"ocf: {len(summaries)} units written, {missed} misses", file=sys.stderr)
    return 0


def _unit_files(build, corner):
    """The rebuilt units of a corner: cell name to its built file, or None where it was left out."""
    units = {}
    for summary in misses.unit_summaries(build, [corner]):
        path = Path(build) / "lib" / corner / f"{summary['cell']}.lib"
        units[summary["cell"]] = path if path.is_file() else None
    return units


def cmd_merge(args):
    rebuilt = _unit_files(args.rebuilt, args.corner)
    chosen = {cell: path for cell, path in rebuilt.items() if path}
    committed = sorted(Path(args.committed, args.corner).glob("*.lib"))
    for path in committed:
        chosen.setdefault(path.stem, None if path.stem in rebuilt else path)
    paths = [path for _, path in sorted(chosen.items()) if path]
    out = Path(args.build) / "lib" / f"ocf_{args.corner}.lib"
    liberty.merge(paths, out, args.corner, "python -m ocf merge")
    for cell, path in sorted(chosen.items()):
        source = "left out, it missed" if path is None else ("rebuilt" if cell in rebuilt else f"from {args.committed}/")
        print(f"ocf: {args.corner}: {cell} {source}", file=sys.stderr)
    print(f"ocf: wrote {out}", file=sys.stderr)
    return 0


def cmd_publish(args):
    target = Path(args.committed, args.corner)
    target.mkdir(parents=True, exist_ok=True)
    for cell, path in sorted(_unit_files(args.build, args.corner).items()):
        if path is None:
            (target / f"{cell}.lib").unlink(missing_ok=True)
            print(f"ocf: {target}/{cell}.lib removed, the cell missed", file=sys.stderr)
        else:
            shutil.copyfile(path, target / f"{cell}.lib")
            print(f"ocf: {target}/{cell}.lib written", file=sys.stderr)
    return 0


def cmd_memory(args):
    cells = {c.name: c for c in specs.read_cells(args.cells)}
    corner = specs.read_corners(args.corners)[0]
    cell = cells[args.cell]
    build = Path(args.build) / "memory"
    shutil.rmtree(build, ignore_errors=True)
    header = liberty.read_header(liberty.shipped_seq_library(corner.process))
    netlist = characterise.write_netlist(cell, build / "netlists")
    deck = timing.clk2q_deck(cell, corner, netlist, liberty.thresholds_from_header(header),
                             list(timing.SLEWS_PS), timing.loads_ff(cell.drive), "all49")
    result = pool.run([deck], workers=1, cache_dir=build / "cache", run_root=build / "runs")[0]
    if result.error:
        print(f"ocf: error: {result.error}", file=sys.stderr)
        return 1
    points = len(result.values["points"])
    print(f"ocf: {cell.name} at {corner.name}: one clock-to-output deck of {points} points, "
          f"peak memory {result.peak_mb:.0f} MB, CPU {result.cpu_s:.0f} s")
    return 0


def cmd_misses(args):
    summaries = misses.unit_summaries(args.build, args.corner)
    if args.write:
        misses.rewrite(args.pending, summaries)
        print(f"ocf: {args.pending}: rows of {len(summaries)} units rewritten", file=sys.stderr)
        return 0
    problems = misses.compare(summaries, misses.read_pending(args.pending))
    for problem in problems:
        print(f"ocf: misses: {problem}", file=sys.stderr)
    print(f"ocf: misses of {len(summaries)} rebuilt units against {args.pending}: "
          f"{len(problems)} differences", file=sys.stderr)
    return 1 if problems else 0


def cmd_report(args):
    data = report.load(args.signoff)
    print(f"| figure | value | item |\n|---|---|---|")
    for kind, (name, error_pct, error_ps, status) in sorted(report.worst_arc_errors(data).items()):
        print(f"| worst {kind} error against ngspice | {error_pct:+.2f}% ({error_ps:+.2f} ps, {status}) | {name} |")
    for name in args.figure:
        print(f"| {name} | {report.figure(data, name):.3f} | |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocf")
    parser.add_argument("--build", default="build")
    sub = parser.add_subparsers(dest="command", required=True)

    run = sub.add_parser("characterise", help="characterise cells at corners")
    run.add_argument("--cells", default="cells.toml")
    run.add_argument("--corners", nargs="+", default=["corners/reference.toml"])
    run.add_argument("--cell", nargs="*", help="only these cells")
    run.add_argument("--corner", nargs="*", help="only these corners")
    run.add_argument("--workers", type=int, default=0)
    run.set_defaults(func=cmd_characterise)

    merge = sub.add_parser("merge", help="merge the per-cell libraries of a corner")
    merge.add_argument("--corner", required=True)
    merge.add_argument("--rebuilt", required=True, help="build folder of the units just characterised")
    merge.add_argument("--committed", default="lib", help="committed libraries, for the other units")
    merge.set_defaults(func=cmd_merge)

    publish = sub.add_parser("publish", help="copy the built units of a corner to the committed libraries")
    publish.add_argument("--corner", required=True)
    publish.add_argument("--committed", default="lib")
    publish.set_defaults(func=cmd_publish)

    memory = sub.add_parser("memory", help="peak memory of one 49-point clock-to-output deck")
    memory.add_argument("--cells", default="cells.toml")
    memory.add_argument("--corners", default="corners/reference.toml")
    memory.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R")
    memory.set_defaults(func=cmd_memory)

    check = sub.add_parser("misses", help="compare the built units' misses with the pending list, or write them")
    check.add_argument("--corner", nargs="+", required=True)
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--write", action="store_true", help="rewrite the built units' rows")
    check.set_defaults(func=cmd_misses)

    summary = sub.add_parser("report", help="worst arc errors and figures from signoff's report.json")
    summary.add_argument("--signoff", default="build/signoff/ocf/report.json")
    summary.add_argument("--figure", nargs="*", default=["kit_median_error_tt_0p70v_25c_plain_pct"])
    summary.set_defaults(func=cmd_report)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (specs.SpecError, liberty.LibertyError, misses.MissesError, report.ReportError,
            kit.KitError, OSError) as err:
        print(f"ocf: error: {err}", file=sys.stderr)
        return 2
