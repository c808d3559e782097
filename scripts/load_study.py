#!/usr/bin/env python3
"""Load study of the critical charge"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocf import pool, qcrit, specs, strike, timing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python scripts/load_study.py"
COLUMNS = ("cell", "node", "polarity", "when", "tau_fall_ps", "output_load_ff", "qcrit_fc", "low_fc", "high_fc", "status")
FALLS_PS = (10.0, 60.0)


def fine_runs(cells, corner, strikes, loads_of, build, workers):
    """The 0.1% critical charge of every strike at every load loads_of gives its cell, by (cell, strike label,
    load, tau_fall), and the CPU time of the decks and snapshots."""
    states = [state for cell in cells for entry in strikes.of(cell.name) for load in loads_of(cell, entry)
              for state in qcrit.entry_states(cell, corner, [entry], load)]
    snapshots = qcrit.take_snapshots(states, build, workers)
    broken = [f"{name}: {record}" for name, record in snapshots.items() if isinstance(record, str)]
    if broken:
        raise SystemExit(f"load study: a snapshot did not run: {broken[0]}")
    decks = []
    for cell in cells:
        for entry in strikes.of(cell.name):
            starts = {tau: qcrit.start_fc(entry.peak_ua, entry.tau_rise_ps, tau) for tau in FALLS_PS}
            decks += [qcrit.fine_deck(cell, corner, entry, build / "netlists", snapshots, load, starts)
                      for load in loads_of(cell, entry)]
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs")
    found = {}
    cpu_s = 0.0
    for deck, result in zip(decks, results):
        if result.error or "integrity" in result.values:
            raise SystemExit(f"load study: {deck.name}: {result.error or result.values['integrity']}")
        cell, label = strike_of(deck.name)
        for point in result.values["points"]:
            found[cell, label, result.values["output_load_ff"], point["tau_fall_ps"]] = point
        cpu_s += result.values["cpu_s"] + (result.cpu_s if not result.cached else result.cpu_s_stored or 0.0)
    cpu_s += sum(record["cpu_s"] for record in snapshots.values())
    return found, cpu_s


def strike_of(deck_name):
    """The cell and strike label of a study job, named <cell>/<corner>/fine/<label>_load<load>."""
    cell, _, kind, name = deck_name.split("/")
    label, separator, _ = name.rpartition("_load")
    if kind != "fine" or not separator or not label:
        raise ValueError(f"{deck_name} is not the name of a study job")
    return cell, label


def least_problem(values, largest, where):
    """The miss of one strike at one fall constant, given its charge by load: a charge not found, or a least that
    lies below the largest load's by more than one step of the 0.1% bisection; None where the least is there."""
    if not values or largest not in values or None in values.values():
        missing = ", ".join(f"{load:g} fF" for load, value in sorted(values.items()) if value is None)
        return f"{where}: no critical charge found at {missing or f'the largest load {largest:g} fF'}"
    least = min(values, key=lambda load: (values[load], -load))
    if values[least] < values[largest] * (1 - qcrit.FINE_WIDTH):
        return (f"{where}: least {values[least]:.5g} fC at {least:g} fF, {values[largest]:.5g} fC at the largest "
                f"load {largest:g} fF")
    return None


def moved(found, cell, label, small, large):
    """The largest relative move between the two loads over the study's fall constants; a point without a result
    moves without bound, so that its node is swept and listed."""
    moves = []
    for tau in FALLS_PS:
        ends = [found[cell, label, load, tau]["qcrit_fc"] for load in (small, large)]
        moves.append(math.inf if None in ends else abs(ends[0] / ends[1] - 1))
    return max(moves)


def main():
    parser = argparse.ArgumentParser(description="critical charge of every strike of the flops at the smallest and "
                                                 "the largest load, and at every load where it moves")
    parser.add_argument("--corner", default="tt_0p70v_25c", help="corner of corners/reference.toml or default.toml")
    parser.add_argument("--workers", type=int, default=0, help="parallel ngspice runs, 0 for every core")
    parser.add_argument("--build", default="build/load_study", help="folder of the study's runs and cache")
    parser.add_argument("--out", default="reports/load_study.csv", help="CSV of every bisection")
    args = parser.parse_args()
    workers = args.workers or len(os.sched_getaffinity(0))

    cells = specs.read_cells(ROOT / "cells.toml")
    strikes = specs.read_strikes(ROOT / "strikes/default.toml", cells)
    corner, = [c for c in specs.read_corner_files([ROOT / "corners/reference.toml", ROOT / "corners/default.toml"])
               if c.name == args.corner]
    cells = [cell for cell in cells if strikes.of(cell.name)]
    build = Path(args.build)
    started = time.monotonic()

    # every node at the two ends of the index
    def ends(cell, entry):
        loads = timing.loads_ff(cell.drive)
        return (loads[0], loads[-1])
    print(f"load study: {sum(len(strikes.of(c.name)) for c in cells)} strikes at two loads, {corner.name}",
          file=sys.stderr)
    found, cpu_s = fine_runs(cells, corner, strikes, ends, build, workers)

    # the whole index where a node moves by more than the grid's bisection width
    swept = set()
    for cell in cells:
        loads = timing.loads_ff(cell.drive)
        for entry in strikes.of(cell.name):
            if moved(found, cell.name, entry.label, loads[0], loads[-1]) > qcrit.WIDTH:
                swept.add((cell.name, entry.label))
    print(f"load study: {len(swept)} strikes move by more than {qcrit.WIDTH:.0%}, swept over the index",
          file=sys.stderr)

    def inner(cell, entry):
        return timing.loads_ff(cell.drive)[1:-1] if (cell.name, entry.label) in swept else ()
    more, more_cpu_s = fine_runs(cells, corner, strikes, inner, build, workers)
    found.update(more)
    cpu_s += more_cpu_s

    # write every bisection
    lines = [f"# Generated by {GENERATOR} (OpenCornerFlops) at {corner.name}; do not edit.", ",".join(COLUMNS)]
    def number(value):
        return "" if value is None else f"{value:.5g}"
    entries = {(entry.cell, entry.label): entry for entry in strikes.strikes}
    for (cell, label, load, tau), point in sorted(found.items()):
        entry = entries[cell, label]
        lines.append(",".join([cell, entry.node, entry.polarity, entry.when, f"{tau:g}", f"{load:g}",
                               number(point["qcrit_fc"]), number(point["low_fc"]), number(point["high_fc"]),
                               point["status"]]))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")

    # the least charge of each strike against its largest load, for every node; the least must lie at the largest
    # load, or within one step of the 0.1% bisection above it
    print("| cell | node | polarity | tau_fall (ps) | smallest load | largest load | move | least | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    misses = []
    for cell in cells:
        loads = timing.loads_ff(cell.drive)
        for entry in strikes.of(cell.name):
            for tau in FALLS_PS:
                values = {load: point["qcrit_fc"] for (c, label, load, t), point in found.items()
                          if (c, label, t) == (cell.name, entry.label, tau)}
                where = f"{cell.name} {entry.label} at {tau:g} ps"
                polarity = entry.polarity + (f" ({entry.when})" if entry.when else "")
                problem = least_problem(values, loads[-1], where)
                if problem:
                    misses.append(problem)
                if None in values.values():
                    print(f"| {cell.name} | {entry.node} | {polarity} | {tau:g} | | | | | miss |")
                    continue
                least = min(values, key=lambda load: (values[load], -load))
                largest = values[loads[-1]]
                print(f"| {cell.name} | {entry.node} | {polarity} | {tau:g} | {values[loads[0]]:.5g} fC | "
                      f"{largest:.5g} fC | {largest / values[loads[0]] - 1:+.2%} | {values[least]:.5g} fC at "
                      f"{least:g} fF | {'miss' if problem else 'least at the largest load'} |")
    for miss in misses:
        print(f"load study: miss: {miss}", file=sys.stderr)
    print(f"load study: {len(found)} bisections, {len(misses)} misses, {cpu_s:.0f} s of ngspice CPU, "
          f"{time.monotonic() - started:.0f} s wall on {workers} workers, written to {args.out}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
