#!/usr/bin/env python3
"""Time points of the project's runs"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocf import characterise, liberty, pool, specs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPECS = (ROOT / "corners/reference.toml", ROOT / "corners/default.toml")


def largest(records):
    """The job with the most accepted time points in one analysis, by kind of deck."""
    found = {}
    for path in records:
        if not Path(path).is_file():
            raise SystemExit(f"point study: no record {path}")
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                kind = entry["name"].split("/")[2] if entry["name"].count("/") >= 2 else entry["name"]
                points = entry["time_points"]
            except (ValueError, KeyError, TypeError, AttributeError):
                raise SystemExit(f"point study: {path} line {number} cannot be read") from None
            if points is None:
                continue
            if kind not in found or points > found[kind][0]:
                found[kind] = (points, entry["name"], str(path))
    return found


def main():
    parser = argparse.ArgumentParser(description="run every clock-to-output and combinational deck of every unit, "
                                                 "then give the largest count of accepted time points by kind of "
                                                 "deck over these runs and the records named")
    parser.add_argument("records", nargs="*", help="more time_points.jsonl records of earlier runs to count in")
    parser.add_argument("--build", default="build/point_study", help="folder of the study's runs")
    parser.add_argument("--workers", type=int, default=0, help="parallel ngspice runs, 0 for every core")
    args = parser.parse_args()
    workers = args.workers or len(os.sched_getaffinity(0))
    build = Path(args.build)

    # the delay decks of every unit, whose runs are the longest of a unit
    cells = specs.read_cells(ROOT / "cells.toml")
    corners = specs.read_corner_files(SPECS)
    decks = []
    for corner in corners:
        for cell in cells:
            netlist = characterise.write_netlist(cell, build / "netlists")
            _, header, _ = characterise.unit_decks(cell, corner, build)
            thresholds = liberty.thresholds_from_header(header)
            decks += (characterise.clk2q_decks(cell, corner, netlist, thresholds)
                      + characterise.comb_decks(cell, corner, netlist, thresholds))
    print(f"point study: {len(decks)} delay decks", file=sys.stderr)
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs")
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"point study: {result.name} failed: {result.error.splitlines()[0]}", file=sys.stderr)

    # the largest count by kind
    print("| kind of deck | largest count of accepted time points | job | record |")
    print("|---|---|---|---|")
    found = largest([build / "reports" / "time_points.jsonl"] + [Path(path) for path in args.records])
    for kind, (points, name, path) in sorted(found.items(), key=lambda item: -item[1][0]):
        print(f"| {kind} | {points} | {name} | {path} |")
    print(f"point study: largest {max(points for points, _, _ in found.values())} time points, limit "
          f"{pool.TIME_POINT_LIMIT}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
