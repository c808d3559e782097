"""Command line"""

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from ocf import (between, characterise, compare, constraints, deck, kit, liberty, manifests, mapping, misses,
                 playback, pool, pushout, qcrit, report, specs, stale, strike, timing, window)
from ocf import paths as timed_paths


def _workers(value):
    if value:
        return value
    return max(1, len(os.sched_getaffinity(0)))


def _select(cells, corners, only_cells, only_corners, cells_path="cells.toml", corner_paths=()):
    """The units of the chosen cells at the chosen corners; a name that no file lists names the files and the
    names they do list."""
    specs.check_options(cells, corners)
    chosen_cells = specs.choose(cells, only_cells, cells_path, "cell")
    chosen_corners = specs.choose(corners, only_corners, ", ".join(str(p) for p in corner_paths) or "the corner spec",
                                  "corner")
    return [(cell, corner) for corner in chosen_corners for cell in chosen_cells]


def read_checked_corners(paths):
    """Corners of the spec files, after the shipped-corner guard."""
    corners = specs.read_corner_files(paths)
    specs.check_shipped(corners, specs.shipped_corners(), paths)
    return corners


def cmd_characterise(args):
    cells = specs.read_cells(args.cells)
    corners = read_checked_corners(args.corners)
    units = _select(cells, corners, args.cell, args.corner, args.cells, args.corners)
    for corner in sorted({corner for _, corner in units}, key=lambda c: c.name):
        if specs.extrapolated(corner):
            low, high = specs.TEMP_RANGE_C
            print(f"ocf: warning: {corner.name} at {corner.temp:g} C lies outside {low:g} to {high:g} C, "
                  "the models are extrapolated", file=sys.stderr)
    strikes = specs.read_strikes(args.strikes, cells)
    for cell in sorted({cell.name for cell, _ in units if strikes.of(cell.name)}):
        try:
            chosen = next(c for c, _ in units if c.name == cell)
            lines = kit.storage_map_lines(cell, chosen.storage_nodes, latches=dict(chosen.storage))
        except kit.CellMissing:
            # characterise lists a cell that the kit lacks, and the other cells go on
            continue
        for line in lines:
            print(f"ocf: strike site {line}", file=sys.stderr)
    try:
        summaries = characterise.characterise(units, Path(args.build), _workers(args.workers), strikes)
    except characterise.IntegrityStop as err:
        for line in str(err).splitlines():
            print(f"ocf: stopped: {line}", file=sys.stderr)
        return 3
    missed = sum(len(s["misses"]) for s in summaries)
    cpu_s = sum(s.get("cpu_s", 0.0) for s in summaries)
    print(f"ocf: {len(summaries)} units written into {Path(args.build) / 'lib'}, their records in "
          f"{Path(args.build) / 'units'}, {missed} misses, {cpu_s:.0f} s of ngspice CPU", file=sys.stderr)
    return 0


def _unit_files(build, corner):
    """The rebuilt units of a corner: cell name to its built file, or None where it was left out."""
    units = {}
    for summary in misses.unit_summaries(build, [corner]):
        path = Path(build) / "lib" / corner / f"{summary['cell']}.lib"
        units[summary["cell"]] = path if path.is_file() else None
    return units


def cmd_qcrit(args):
    """The critical-charge jobs of some units alone, with their rules; nothing is written but a record."""
    cells = specs.read_cells(args.cells)
    strikes = specs.read_strikes(args.strikes, cells)
    units = _select(cells, read_checked_corners(args.corners), args.cell, args.corner, args.cells, args.corners)
    build = Path(args.build)
    workers = _workers(args.workers)
    chosen = {(cell.name, corner.name): [entry for entry in strikes.of(cell.name)
                                         if not args.node or entry.node in args.node] for cell, corner in units}
    states = [state for cell, corner in units for state in qcrit.entry_states(
        cell, corner, chosen[cell.name, corner.name], strike.bench_load_ff(cell))]
    snapshots = qcrit.take_snapshots(states, build, workers)
    decks = []
    try:
        for cell, corner in units:
            decks += [qcrit.grid_deck(cell, corner, entry, build / "netlists", strikes.unseen_tau_fall_ps, snapshots)
                      for entry in chosen[cell.name, corner.name]]
    except qcrit.IntegrityError as err:
        print(f"ocf: stopped: {err}", file=sys.stderr)
        return 3
    if not decks:
        print("ocf: no strike of the spec matches", file=sys.stderr)
        return 2
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs")
    stops = 0
    failed = 0
    for deck_item, result in zip(decks, results):
        if result.error:
            print(f"ocf: qcrit: {deck_item.name}: {result.error.splitlines()[0]}", file=sys.stderr)
            failed += 1
        elif "integrity" in result.values:
            print(f"ocf: stopped: {result.values['integrity']}", file=sys.stderr)
            stops += 1
        else:
            charges = ", ".join("none" if p["qcrit_fc"] is None else f"{p['qcrit_fc']:.4g}"
                                for p in result.values["points"])
            print(f"ocf: qcrit: {deck_item.name}: stored {result.values['stored_state']}, {charges} fC, "
                  f"{result.values['runs']} runs", file=sys.stderr)
    return 3 if stops else (1 if failed else 0)


def cmd_nodemap(args):
    cells = specs.read_cells(args.cells)
    for cell in cells:
        if args.cell and cell.name not in args.cell:
            continue
        for line in kit.storage_map_lines(cell.name, cell.storage_nodes, latches=dict(cell.storage)):
            print(line)
    return 0


def cmd_qcrit_csv(args):
    """Every row of each committed critical-charge CSV against the committed Liberty of its cell."""
    problems = []
    corners = args.corner or [path.name for path in sorted(Path(args.committed).iterdir()) if path.is_dir()]
    for corner in corners:
        csv_path = Path(args.reports) / f"qcrit_{corner}.csv"
        lib_paths = sorted(Path(args.committed, corner).glob("*.lib"))
        found = report.qcrit_csv_problems(csv_path, lib_paths)
        problems += [f"{corner}: {problem}" for problem in found]
        print(f"ocf: {csv_path}: {len(found)} differences from {len(lib_paths)} committed libraries",
              file=sys.stderr)
    for problem in problems:
        print(f"ocf: qcrit-csv: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cmd_window_check(args):
    """Direct strikes at the smallest critical charge of committed profiles: at the sample corner one slave profile
    of each flip-flop, and at every other committed corner that of the first flip-flop."""
    cells = specs.read_cells(args.cells)
    strikes = specs.read_strikes(args.strikes, cells)
    corners = {corner.name: corner for corner in read_checked_corners(args.corners)}
    by_name = {cell.name: cell for cell in cells}
    build = Path(args.build)
    chosen = []
    flops = [cell.name for cell in cells if cell.kind == "flip-flop"]
    for name in args.corner:
        profiles = window.profiles_of(window.read_window_csv(Path(args.reports) / f"window_{name}.csv"))
        found = window.checked_profiles(cells, profiles, flops if name == args.all_flops else flops[:1])
        chosen += [(corners[name], profile) for profile in found]
    states = []
    for corner, profile in chosen:
        cell = by_name[profile["cell"]]
        states += window.check_states(cell, corner, window.entry_of(strikes, profile), profile)[0]
    snapshots = qcrit.take_snapshots(states, build, _workers(args.workers))
    decks = [window.check_deck(by_name[profile["cell"]], corner, window.entry_of(strikes, profile), profile,
                               build / "netlists", snapshots) for corner, profile in chosen]
    results = pool.run(decks, workers=_workers(args.workers), cache_dir=build / "cache", run_root=build / "runs")
    failed = 0
    for deck_item, result in zip(decks, results):
        values = result.values or {}
        if result.error or "integrity" in values or not values.get("passed"):
            failed += 1
            reason = result.error.splitlines()[0] if result.error else values.get("integrity") or values["reason"]
            print(f"ocf: window-check: {deck_item.name}: failed: {reason}", file=sys.stderr)
        else:
            print(f"ocf: window-check: {deck_item.name}: {values['model_fc']:.5g} fC and the reference "
                  f"{values['reference']['model_fc']:.5g} fC, each plus its tolerance upsets, minus it does not",
                  file=sys.stderr)
    print(f"ocf: window-check: {len(decks)} profiles struck, {failed} failed", file=sys.stderr)
    return 1 if failed or not decks else 0


def cmd_window_rebuilt(args):
    """The window rows of the units rebuilt in a build folder against the committed rows of their cells."""
    folder = Path(args.build) / "window" / args.corner
    built = sorted(folder.glob("*.csv"))
    if not built:
        print(f"ocf: window-rebuilt: no rebuilt window rows in {folder}", file=sys.stderr)
        return 1
    committed = window.read_window_csv(Path(args.reports) / f"window_{args.corner}.csv")
    problems = []
    for path in built:
        found = window.rebuilt_differences(window.read_window_csv(path), committed, path.stem)
        problems += found
        print(f"ocf: window-rebuilt: {path}: {len(found)} differences", file=sys.stderr)
    for problem in problems:
        print(f"ocf: window-rebuilt: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cmd_window_plot(args):
    """One PNG of each cell's profiles at a corner, from the committed window CSV."""
    path = Path(args.reports) / f"window_{args.corner}.csv"
    profiles = window.profiles_of(window.read_window_csv(path))
    folder = Path(args.build) / "window"
    for name in dict.fromkeys(profile["cell"] for profile in profiles):
        out = window.plot_profiles([p for p in profiles if p["cell"] == name], folder / f"{name}_{args.corner}.png",
                                   f"{name} at {args.corner}, from {path}")
        print(f"ocf: window-plot: {out}", file=sys.stderr)
    return 0


def cmd_merge(args):
    rebuilt = _unit_files(args.rebuilt, args.corner) if args.rebuilt else {}
    chosen = {cell: path for cell, path in rebuilt.items() if path}
    committed = sorted(Path(args.committed, args.corner).glob("*.lib"))
    for path in committed:
        chosen.setdefault(path.stem, None if path.stem in rebuilt else path)
    paths = [path for _, path in sorted(chosen.items()) if path]
    out = Path(args.build) / "lib" / f"ocf_{args.corner}.lib"
    liberty.merge(paths, out, args.corner, "python -m ocf merge")
    sources = {}
    for cell, path in sorted(chosen.items()):
        sources[cell] = "left out, it missed" if path is None else ("rebuilt" if cell in rebuilt else f"from {args.committed}/")
        print(f"ocf: {args.corner}: {cell} {sources[cell]}", file=sys.stderr)
    record = Path(args.build) / "reports" / f"merge_{args.corner}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(sources, indent=1, sort_keys=True) + "\n")
    print(f"ocf: wrote {out}", file=sys.stderr)
    return 0


def cmd_units(args):
    reports = Path(args.build) / "reports"
    try:
        spot = json.loads((reports / "stale.json").read_text())
    except (OSError, ValueError) as err:
        raise report.ReportError(f"{reports / 'stale.json'}: no stale-unit record ({err})") from None
    print("| corner | cell | library | inputs | spot points |\n|---|---|---|---|---|")
    for corner in args.corner:
        try:
            sources = json.loads((reports / f"merge_{corner}.json").read_text())
        except (OSError, ValueError) as err:
            raise report.ReportError(f"{reports}/merge_{corner}.json: no merge record ({err})") from None
        for cell, source in sorted(sources.items()):
            unit = f"{cell} at {corner}"
            inputs = ("stale" if unit in spot["inputs_stale"] else
                      "current" if unit in spot["checked"] else "not compared")
            spotted = ("failed" if unit in spot["spot_failed"] else
                       "passed" if unit in spot["spot_checked"] else "not run")
            print(f"| {corner} | {cell} | {source} | {inputs} | {spotted} |")
    return 0


def cmd_publish(args):
    target = Path(args.committed, args.corner)
    target.mkdir(parents=True, exist_ok=True)
    csv_path = Path(args.reports) / f"qcrit_{args.corner}.csv"
    for cell, path in sorted(_unit_files(args.build, args.corner).items()):
        lib_path = target / f"{cell}.lib"

        # the unit's critical-charge rows replace its committed ones; a unit written again without its charge
        # keeps them, and a unit that missed loses them
        rows_path = Path(args.build) / "qcrit" / args.corner / f"{cell}.csv"
        if path is None or rows_path.is_file():
            rows = report.read_qcrit_csv(rows_path) if path is not None else []
            if rows or csv_path.is_file():
                report.replace_cell_rows(csv_path, cell, rows, characterise.GENERATOR)

        # so do its window profiles
        profiles_path = Path(args.build) / "window" / args.corner / f"{cell}.csv"
        window_path = Path(args.reports) / f"window_{args.corner}.csv"
        if path is None or profiles_path.is_file():
            rows = window.read_window_csv(profiles_path) if path is not None else []
            if rows or window_path.is_file():
                window.replace_cell_rows(window_path, cell, rows, characterise.GENERATOR)
        # and its rows of the constraint check between grid points
        between_path = Path(args.build) / "between" / args.corner / f"{cell}.csv"
        committed_rows = Path(args.reports) / f"between_{args.corner}.csv"
        if path is None or between_path.is_file():
            rows = between.read_rows(between_path) if path is not None else []
            if rows or committed_rows.is_file():
                between.replace_cell_rows(committed_rows, cell, rows, characterise.GENERATOR)
        if path is None:
            lib_path.unlink(missing_ok=True)
            manifests.manifest_path(lib_path).unlink(missing_ok=True)
            print(f"ocf: {lib_path} removed, the cell missed", file=sys.stderr)
            continue
        manifest = manifests.manifest_path(path)
        if not manifest.is_file():
            raise manifests.ManifestError(f"{manifest}: the built unit has no manifest")
        shutil.copyfile(path, lib_path)
        shutil.copyfile(manifest, manifests.manifest_path(lib_path))
        print(f"ocf: {lib_path} and its manifest written", file=sys.stderr)
    return 0


STRIKE_KINDS = ("qcrit", "timestep", "window")


def _check_kept_current(cell, corner, build, committed, redone, kept, strikes=None, snapshots=None):
    """Refuse to write new values of the deck kinds redone beside committed values whose decks or inputs have
    changed; kept names those values in the message."""
    header_path = liberty.shipped_seq_library(corner.process)
    decks = characterise.unit_decks(cell, corner, build, strikes, snapshots)[2]
    kept_decks = [deck for deck in decks if characterise.deck_kind(deck.name) not in redone]
    kept_files = {"header.lib"} | {name for deck in kept_decks for name, _ in deck.files}

    def kept_part(document):
        return {**document,
                "decks": {name: digest for name, digest in document["decks"].items()
                          if characterise.deck_kind(name) not in redone},
                "files": {name: digest for name, digest in document["files"].items() if name in kept_files}}

    current = manifests.manifest(cell, corner, decks, characterise.GENERATOR, header_path)
    problems = stale.manifest_differences(kept_part(stale.read_manifest(manifests.manifest_path(committed))),
                                          kept_part(current))
    if problems:
        raise stale.StaleError(f"{committed}: its {kept} of the current decks, so characterise the unit whole "
                               f"({problems[0]})")


def cmd_rewrite(args):
    """Write committed units again from their values with the current writer, as built units of the build folder;
    with --charge, their critical charge is found again and written with the committed timing; with
    --constraints, their setup and hold tables are found again and written with the committed delays,
    capacitance and critical charge."""
    cells = specs.read_cells(args.cells)
    units = _select(cells, read_checked_corners(args.corners), args.cell, args.corner, args.cells, args.corners)
    rows = misses.read_pending(args.pending)
    build = Path(args.build)
    charged = {}
    snapshots = {}
    constrained = {}
    if args.charge and args.constraints:
        raise stale.StaleError("rewrite takes --charge or --constraints, not both")
    if args.constraints:
        strikes = specs.read_strikes(args.strikes, cells)
        # the timing first, which needs no simulation, then the critical charge on the snapshots of its decks
        for cell, corner in units:
            _check_kept_current(cell, corner, build, Path(args.committed, corner.name, f"{cell.name}.lib"),
                                ("constraint", "between") + STRIKE_KINDS, "delays and capacitance are not those")
        snapshots = characterise.snapshots_of(units, build, _workers(args.workers), strikes)
        for cell, corner in units:
            _check_kept_current(cell, corner, build, Path(args.committed, corner.name, f"{cell.name}.lib"),
                                ("constraint", "between"), "timing and critical charge are not those", strikes,
                                snapshots)
        constrained = characterise.constraint_units(units, build, _workers(args.workers))
    if args.charge:
        strikes = specs.read_strikes(args.strikes, cells)
        for cell, corner in units:
            _check_kept_current(cell, corner, build, Path(args.committed, corner.name, f"{cell.name}.lib"),
                                STRIKE_KINDS, "timing is not that")
        try:
            snapshots, found = characterise.charge_units(units, build, _workers(args.workers), strikes)
            for cell, corner, charge, grouped, figures in found:
                charged[(cell.name, corner.name)] = (charge, grouped, figures, strikes)
        except characterise.IntegrityStop as err:
            for line in str(err).splitlines():
                print(f"ocf: stopped: {line}", file=sys.stderr)
            return 3
    for cell, corner in units:
        committed = Path(args.committed, corner.name, f"{cell.name}.lib")
        if not committed.is_file():
            raise stale.StaleError(f"{committed}: no committed unit to write again")
        header_path = liberty.shipped_seq_library(corner.process)
        header = liberty.read_header(header_path)
        unit = stale.read_unit(committed, cell)
        summary = {"cell": cell.name, "corner": corner.name, "header_from": header_path.name,
                   "rewritten_from": str(committed), "decks": 0, "cached": 0, "cpu_s": 0.0, "misses": {}}

        # the unit keeps the misses that the pending list holds for it, its charge's own when found again
        kept = {key: reason for key, reason in rows if misses.belongs(key, summary)}
        out = Path(args.build) / "lib" / corner.name / f"{cell.name}.lib"
        if (cell.name, corner.name) in charged:
            (groups, charge_misses, _, record), grouped, figures, strikes = charged[(cell.name, corner.name)]
            text = stale.rewritten_text(committed, cell, corner, header, unit[:3] + (groups,))
            decks = characterise.unit_decks(cell, corner, build, strikes, snapshots)[2]
            characterise.write_charged(cell, corner, build, text, decks, header_path, groups, grouped)
            kept = {key: reason for key, reason in kept.items() if not key.startswith(("qcrit:", "window:"))}
            summary.update({"misses": {**kept, **charge_misses}, "qcrit": {**record, **figures},
                            "window": characterise.charge_figures(grouped.get("window", []))})
            print(f"ocf: {out} written with its committed timing and new critical charge", file=sys.stderr)
        elif (cell.name, corner.name) in constrained:
            tables, constraint_misses, grouped, checked = constrained[(cell.name, corner.name)]
            text = stale.rewritten_text(committed, cell, corner, header, unit[:2] + (tables,) + unit[3:])
            decks = characterise.unit_decks(cell, corner, build, strikes, snapshots)[2]
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            manifests.write_manifest(out, manifests.manifest(cell, corner, decks, characterise.GENERATOR, header_path))
            labels = {f"arc:{cell.name}/{corner.name}/{table.label(cell)}" for table in constraints.tables(cell)}
            kept = {key: reason for key, reason in kept.items() if key not in labels}
            summary.update({"misses": {**kept, **constraint_misses},
                            "constraints": characterise.constraint_figures(grouped.get("constraint", [])),
                            "between": characterise.between_figures(checked, grouped.get("between", []))})
            print(f"ocf: {out} written with its committed delays, capacitance and critical charge and new setup and "
                  "hold", file=sys.stderr)
        else:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(stale.rewritten_text(committed, cell, corner, header, unit))
            summary["misses"] = kept
            print(f"ocf: {out} written again from {committed}, no simulation", file=sys.stderr)
        record_path = Path(args.build) / "units" / corner.name / f"{cell.name}.json"
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return 0


def cmd_between(args):
    """The check points of every committed setup and hold table, bisected again and compared with the table."""
    cells = specs.choose(specs.read_cells(args.cells), args.cell, args.cells, "cell")
    corners = specs.choose(specs.read_corner_files(args.corners), args.corner, ", ".join(args.corners), "corner")
    build = Path(args.build)
    planned = []
    for corner in corners:
        thresholds = liberty.thresholds_from_header(liberty.read_header(liberty.shipped_seq_library(corner.process)))
        for cell in cells:
            lib_path = Path(args.committed, corner.name, f"{cell.name}.lib")
            if not lib_path.is_file():
                raise stale.StaleError(f"{lib_path}: no committed unit to check")
            tables = stale.read_unit(lib_path, cell)[2]
            if not tables:
                raise between.BetweenError(f"{lib_path}: no setup or hold table to check")
            indexes = {(tuple(t["data_slews"]), tuple(t["clock_slews"])) for t in tables.values()}
            if len(indexes) > 1 or any(data != clock for data, clock in indexes):
                raise between.BetweenError(f"{lib_path}: its setup and hold tables do not share one index")
            netlist = characterise.write_netlist(cell, build / "netlists")
            for data, _ in indexes:
                planned.append((cell, corner, tables, between.decks(cell, corner, netlist, thresholds, set(tables),
                                                                   data)))
    decks = [deck for *_, unit_decks in planned for deck in unit_decks]
    results = pool.run(decks, workers=_workers(args.workers), cache_dir=build / "cache", run_root=build / "runs")
    found = []
    missed = 0
    for cell, corner, tables, unit_decks in planned:
        mine, results = results[:len(unit_decks)], results[len(unit_decks):]
        unit_rows = between.rows(cell, corner, tables, mine)
        for label, reason in between.misses(unit_rows, tables).items():
            print(f"between: {cell.name}/{corner.name}/{label}: {reason}", file=sys.stderr)
            missed += 1
        found += unit_rows
    path = between.write_rows(build / "reports" / "between.csv", found, "python -m ocf between")
    figures = between.summary(found)
    between.report(figures)
    print(f"between: {len(found)} points of {sum(len(t) for _, _, t, _ in planned)} tables written to {path}, "
          f"{missed} tables outside the bound or not wholly found" + (" (between-point check failed)" if missed else ""),
          file=sys.stderr)
    return 1 if missed else 0


def cmd_memory(args):
    cells = {c.name: c for c in specs.read_cells(args.cells)}
    corner = specs.read_corners(args.corners)[0]
    cell = cells[args.cell]
    build = Path(args.build) / "memory"
    shutil.rmtree(build, ignore_errors=True)
    header = liberty.read_header(liberty.shipped_seq_library(corner.process))
    netlist = characterise.write_netlist(cell, build / "netlists")
    memory_deck = timing.clk2q_deck(cell, corner, netlist, liberty.thresholds_from_header(header),
                                    list(timing.SLEWS_PS), timing.loads_ff(cell.drive), "all49")
    result = pool.run([memory_deck], workers=1, cache_dir=build / "cache", run_root=build / "runs")[0]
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


def cmd_summary(args):
    print("| corner | cell | decks | ngspice CPU (s) | constraint CPU (s) | runs per constraint point "
          "| longest clock-to-output | most of its settle window used |")
    print("|---|---|---|---|---|---|---|---|")
    for summary in misses.unit_summaries(args.build, args.corner):
        slowest = summary.get("slowest")
        if not slowest:
            delay = settle = "none, the arc missed"
        else:
            d, w = slowest["delay"], slowest["settle"]
            delay = f"{d['delay_ps']:.1f} ps at slew {d['slew_ps']:g} ps, load {d['load_ff']:g} fF"
            settle = (f"{w['used_ps']:.0f} of {w['window_ps']:.0f} ps ({100 * w['used_ps'] / w['window_ps']:.0f}%) "
                      f"at slew {w['slew_ps']:g} ps, load {w['load_ff']:g} fF")
        figures = summary.get("constraints") or {}
        per_point = figures.get("runs_per_point")
        print(f"| {summary['corner']} | {summary['cell']} | {summary['decks']} | {summary['cpu_s']:.0f} | "
              f"{figures.get('cpu_s', 0):.0f} | {per_point if per_point is not None else 'none'} | "
              f"{delay} | {settle} |")
    return 0


def cmd_stale(args):
    cells = specs.read_cells(args.cells)
    corners = read_checked_corners(args.corners)
    specs.check_options(cells, corners)
    pending = [key for key, _ in misses.read_pending(args.pending)]
    record = stale.check(cells, corners, args.committed, Path(args.build) / "stale", _workers(args.workers),
                         pending, spot=not args.no_spot, strikes=specs.read_strikes(args.strikes, cells))
    stale.report(record)
    out = Path(args.build) / "reports" / "stale.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return 1 if stale.failed(record) else 0


def cmd_pushout(args):
    chosen = _select(specs.read_cells(args.cells), read_checked_corners(args.corners), args.cell, [args.corner],
                     args.cells, args.corners)
    build = Path(args.build) / "pushout"
    units = []
    for cell, corner in chosen:
        lib_path = Path(args.libs) / corner.name / f"{cell.name}.lib"
        units.append((cell, corner, lib_path, characterise.write_netlist(cell, build / "netlists")))
    problems = pushout.check(units, build, _workers(args.workers))
    for unit, found in sorted(problems.items()):
        for problem in found:
            print(f"pushout: {unit}: {problem}", file=sys.stderr)
    print(f"pushout: {len(units)} units, {len(problems)} failing", file=sys.stderr)
    return 1 if problems else 0


def cmd_compare(args):
    cells = {cell.name: cell for cell in specs.read_cells(args.cells)}
    unknown = set(args.cell) - set(cells)
    if unknown:
        raise specs.SpecError(f"not in the cell list: {', '.join(sorted(unknown))}")
    print("| corner | cell | kind | largest difference | table | at (index_1, index_2) | reference | value |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in args.corner:
        for name in args.cell:
            rows = compare.differences(Path(args.reference) / corner / f"{name}.lib",
                                       Path(args.libs) / corner / f"{name}.lib", cells[name])
            for kind, row in sorted(compare.worst_by_kind(rows).items()):
                print(f"| {corner} | {name} | {kind} | {row['difference']:+.3f} {row['unit']} | {row['table']} | "
                      f"({row['index_1']:g}, {row['index_2']:g}) | {row['reference']:g} | {row['value']:g} |")
    return 0


def cmd_report(args):
    data = report.load(args.signoff)
    print(f"| figure | value | item |\n|---|---|---|")
    for corner in [None] + (args.corner or []):
        where = f" at {corner}" if corner else ""
        for kind, (name, error_pct, error_ps, status) in sorted(report.worst_arc_errors(data, corner, args.by_arc).items()):
            print(f"| worst {kind} error against ngspice{where} | {error_pct:+.2f}% ({error_ps:+.2f} ps, {status}) | {name} |")
    for name in args.figure:
        print(f"| {name} | {report.figure(data, name):.3f} | |")
    return 0


# the help of the options that several commands share, where a command gives none of its own
OPTION_HELP = {
    "--build": "folder of the runs, the cache and everything built",
    "--cells": "cell list",
    "--corners": "corner spec files",
    "--corner": "corners to work on, by name",
    "--cell": "cells to work on, by name",
    "--strikes": "strike spec",
    "--workers": "parallel ngspice runs, 0 for every core",
    "--committed": "folder of the committed per-cell libraries, one folder per corner",
    "--reports": "folder of the committed CSVs",
    "--pending": "the list of open items",
    "--libs": "folder of the per-cell libraries, one folder per corner",
    "--signoff": "signoff's report of its last run",
    "--figure": "figures of signoff's report to print",
}


def describe(parser, sub):
    """Every option of every command with its help and its default."""
    for command in [parser] + list(sub.choices.values()):
        command.formatter_class = argparse.ArgumentDefaultsHelpFormatter
        for action in command._actions:
            if action.option_strings and action.help is None:
                action.help = OPTION_HELP.get(action.option_strings[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocf")
    parser.add_argument("--build", default="build")
    sub = parser.add_subparsers(dest="command", required=True)

    run = sub.add_parser("characterise", help="characterise cells at corners")
    run.add_argument("--cells", default="cells.toml")
    run.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    run.add_argument("--cell", nargs="*", help="only these cells")
    run.add_argument("--corner", nargs="*", help="only these corners")
    run.add_argument("--strikes", default="strikes/default.toml")
    run.add_argument("--workers", type=int, default=0)
    run.set_defaults(func=cmd_characterise)

    charge = sub.add_parser("qcrit", help="critical charge of some units alone, with the method's rules")
    charge.add_argument("--cells", default="cells.toml")
    charge.add_argument("--strikes", default="strikes/default.toml")
    charge.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    charge.add_argument("--cell", nargs="*", help="only these cells")
    charge.add_argument("--corner", nargs="*", help="only these corners")
    charge.add_argument("--node", nargs="*", help="only these storage nodes")
    charge.add_argument("--workers", type=int, default=0)
    charge.set_defaults(func=cmd_qcrit)

    nodes = sub.add_parser("nodemap", help="the strike site of every storage node, schematic to extracted")
    nodes.add_argument("--cells", default="cells.toml")
    nodes.add_argument("--cell", nargs="*", help="only these cells")
    nodes.set_defaults(func=cmd_nodemap)

    check_windows = sub.add_parser("window-check", help="direct strikes at the smallest critical charge of one slave "
                                                        "profile per flip-flop, from the committed window CSVs")
    check_windows.add_argument("--cells", default="cells.toml")
    check_windows.add_argument("--strikes", default="strikes/default.toml")
    check_windows.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    check_windows.add_argument("--corner", nargs="+", required=True, help="committed corners to check")
    check_windows.add_argument("--all-flops", default="tt_0p70v_25c",
                               help="the corner where every flip-flop is struck; elsewhere the first one only")
    check_windows.add_argument("--reports", default="reports")
    check_windows.add_argument("--workers", type=int, default=0)
    check_windows.set_defaults(func=cmd_window_check)

    rebuilt_windows = sub.add_parser("window-rebuilt", help="rebuilt units' window rows against the committed ones")
    rebuilt_windows.add_argument("--corner", required=True)
    rebuilt_windows.add_argument("--reports", default="reports")
    rebuilt_windows.set_defaults(func=cmd_window_rebuilt)

    plot_windows = sub.add_parser("window-plot", help="a PNG of every cell's window profiles at one corner")
    plot_windows.add_argument("--corner", default="tt_0p70v_25c")
    plot_windows.add_argument("--reports", default="reports")
    plot_windows.set_defaults(func=cmd_window_plot)

    rows = sub.add_parser("qcrit-csv", help="every committed critical-charge CSV row against the committed Liberty")
    rows.add_argument("--committed", default="lib")
    rows.add_argument("--reports", default="reports")
    rows.add_argument("--corner", nargs="*")
    rows.set_defaults(func=cmd_qcrit_csv)

    merge = sub.add_parser("merge", help="merge the per-cell libraries of a corner")
    merge.add_argument("--corner", required=True)
    merge.add_argument("--rebuilt", help="build folder of the units just characterised; without it every unit comes from the committed libraries")
    merge.add_argument("--committed", default="lib", help="committed libraries, for the other units")
    merge.set_defaults(func=cmd_merge)

    publish = sub.add_parser("publish", help="copy the built units of a corner to the committed libraries")
    publish.add_argument("--corner", required=True)
    publish.add_argument("--committed", default="lib")
    publish.add_argument("--reports", default="reports", help="folder of the committed critical-charge CSVs")
    publish.set_defaults(func=cmd_publish)

    again = sub.add_parser("rewrite", help="write committed units again with the current writer, without simulating")
    again.add_argument("--cells", default="cells.toml")
    again.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    again.add_argument("--committed", default="lib")
    again.add_argument("--pending", default="signoff/pending")
    again.add_argument("--corner", nargs="+", required=True)
    again.add_argument("--cell", nargs="+", required=True)
    again.add_argument("--charge", action="store_true", help="find the critical charge again and write it")
    again.add_argument("--constraints", action="store_true", help="find the setup and hold tables again and write "
                                                                   "them")
    again.add_argument("--strikes", default="strikes/default.toml")
    again.add_argument("--workers", type=int, default=0)
    again.set_defaults(func=cmd_rewrite)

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

    runs = sub.add_parser("summary", help="decks, CPU time and slowest points of the built units")
    runs.add_argument("--corner", nargs="+", required=True)
    runs.set_defaults(func=cmd_summary)

    check_stale = sub.add_parser("stale", help="compare every committed unit with the current decks")
    check_stale.add_argument("--cells", default="cells.toml")
    check_stale.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    check_stale.add_argument("--committed", default="lib")
    check_stale.add_argument("--pending", default="signoff/pending")
    check_stale.add_argument("--workers", type=int, default=0)
    check_stale.add_argument("--no-spot", action="store_true", help="compare the manifests only")
    check_stale.add_argument("--strikes", default="strikes/default.toml")
    check_stale.set_defaults(func=cmd_stale)

    push = sub.add_parser("pushout", help="delays at written setup and hold, by ngspice .measure")
    push.add_argument("--cells", default="cells.toml")
    push.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    push.add_argument("--libs", default="build/sample/lib", help="folder of the per-cell libraries by corner")
    push.add_argument("--corner", required=True)
    push.add_argument("--cell", nargs="+", required=True)
    push.add_argument("--workers", type=int, default=0)
    push.set_defaults(func=cmd_pushout)

    units = sub.add_parser("units", help="where each unit of the merged libraries came from, and its checks")
    units.add_argument("--corner", nargs="+", required=True)
    units.set_defaults(func=cmd_units)

    differ = sub.add_parser("compare", help="largest table differences of the libraries from reference libraries")
    differ.add_argument("--cells", default="cells.toml")
    differ.add_argument("--reference", required=True, help="folder of the reference per-cell libraries by corner")
    differ.add_argument("--libs", default="lib")
    differ.add_argument("--corner", nargs="+", required=True)
    differ.add_argument("--cell", nargs="+", required=True)
    differ.set_defaults(func=cmd_compare)

    summary = sub.add_parser("report", help="worst arc errors and figures from signoff's report.json")
    summary.add_argument("--signoff", default="build/signoff/ocf/report.json")
    summary.add_argument("--figure", nargs="*", default=["kit_median_error_tt_0p70v_25c_plain_pct"])
    summary.add_argument("--corner", nargs="*", help="also the worst errors of each of these corners")
    summary.add_argument("--by-arc", action="store_true", help="the worst errors of each arc apart")
    summary.set_defaults(func=cmd_report)

    mapping.add_parser(sub)
    timed_paths.add_parser(sub)
    playback.add_parser(sub)
    check_between = sub.add_parser("between", help="setup and hold by direct bisection between grid points, "
                                                   "against the committed tables read bilinearly")
    check_between.add_argument("--cells", default="cells.toml")
    check_between.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    check_between.add_argument("--corner", nargs="*", help="only these corners")
    check_between.add_argument("--cell", nargs="*", help="only these cells")
    check_between.add_argument("--committed", default="lib", help="folder of the per-cell libraries, one folder "
                                                                  "per corner")
    check_between.add_argument("--workers", type=int, default=0)
    check_between.set_defaults(func=cmd_between)

    describe(parser, sub)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (specs.SpecError, liberty.LibertyError, misses.MissesError, report.ReportError,
            kit.KitError, deck.DeckError, stale.StaleError, manifests.ManifestError, pushout.PushoutError,
            compare.CompareError, playback.PlaybackError, between.BetweenError, window.WindowError,
            strike.IntegrityError, OSError) as err:
        print(f"ocf: error: {err}", file=sys.stderr)
        return 2
