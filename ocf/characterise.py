"""Characterisation of one cell at one corner"""

import json
import sys
from pathlib import Path

from ocf import between, constraints, kit, liberty, manifests, pool, qa, qcrit, report, specs, timing, window

GENERATOR = "python -m ocf characterise"


def write_netlist(cell, folder):
    return kit.write_cell(cell.name, folder)


def clk2q_decks(cell, corner, netlist, thresholds):
    """The clock-to-output decks, one per clock slew; a clock gate has none."""
    if cell.kind == "clock-gate":
        return []
    loads = timing.loads_ff(cell.drive)
    return [timing.clk2q_deck(cell, corner, netlist, thresholds, [slew], loads, f"slew{slew}")
            for slew in timing.SLEWS_PS]


def comb_decks(cell, corner, netlist, thresholds):
    """The decks of a latch's D-to-Q or a clock gate's CLK-to-GCLK arc, one per input slew."""
    if timing.comb_arc(cell) is None:
        return []
    loads = timing.loads_ff(cell.drive)
    return [timing.comb_deck(cell, corner, netlist, thresholds, [slew], loads, f"slew{slew}")
            for slew in timing.SLEWS_PS]


def pincap_decks(cell, corner, netlist):
    """One capacitance deck per input, the clock's side pin the data pin and every other's the clock."""
    load = timing.loads_ff(cell.drive)[0]
    return [timing.pincap_deck(cell, corner, netlist, pin, cell.data if pin == cell.clock else cell.clock, load)
            for pin in cell.inputs]


def arc_keys(cell):
    """The misses-list name of each delay arc of a cell: the clock arc, then the combinational one."""
    keys = {}
    if cell.kind != "clock-gate":
        keys["clk2q"] = f"{cell.clock}_to_{cell.output}"
    if timing.comb_arc(cell) is not None:
        keys["comb"] = f"{timing.comb_arc(cell)[0]}_to_{cell.output}"
    return keys


def deck_kind(deck_name):
    return deck_name.split("/")[2]


def _first_line(result):
    return f"{result.name}: {result.error.splitlines()[0]}"


def assemble_arc(cell, results):
    """The 7x7 tables of a delay arc, or the reasons it misses."""
    slews = list(timing.SLEWS_PS)
    loads = list(timing.loads_ff(cell.drive))
    errors = [_first_line(r) for r in results if r.error]
    if errors:
        return None, errors
    points = {}
    for result in results:
        for point in result.values["points"]:
            points[(point["slew_ps"], point["load_ff"])] = point
    arc = {"slews": slews, "loads": loads}
    faults = []
    for name in liberty.TABLES:
        try:
            arc[name] = [[points[(s, c)][name] for c in loads] for s in slews]
        except KeyError as err:
            return None, [f"no measurement for point {err}"]
        faults += qa.table_faults(name, arc[name], is_slew=name.endswith("transition"))
    if faults:
        return None, faults
    return arc, []


def assemble_constraints(cell, results):
    """The setup and hold tables by label, data slews by clock slews, and the misses by label."""
    tables = {}
    misses = {}
    rows = len(constraints.SLEWS_PS)
    for position, table in enumerate(constraints.tables(cell)):
        # row_decks plans each table's rows together, one per clock slew
        label = table.label(cell)
        errors = []
        points = {}
        for result in results[position * rows:(position + 1) * rows]:
            if result.error:
                errors.append(f"{result.name}: {result.error.splitlines()[0]}")
                continue
            for point in result.values["points"]:
                points[(point["data_slew_ps"], point["clock_slew_ps"])] = point
        values = []
        for data_slew in constraints.SLEWS_PS:
            row = []
            for clock_slew in constraints.SLEWS_PS:
                point = points.get((data_slew, clock_slew))
                if point is None:
                    if not errors:
                        errors.append(f"no result at data slew {data_slew} ps, clock slew {clock_slew} ps")
                    row.append(None)
                elif point["status"] != "found":
                    errors.append(f"data slew {data_slew} ps, clock slew {clock_slew} ps: {point['status']}, "
                                  f"{point['reason']}")
                    row.append(None)
                else:
                    row.append(point["value_ps"])
            values.append(row)
        if errors:
            misses[label] = "; ".join(errors)
        else:
            tables[label] = {"timing_type": table.timing_type(cell), "group": table.group, "pin": table.data(cell),
                             "held": table.entry(cell).held, "values": values,
                             "data_slews": list(constraints.SLEWS_PS), "clock_slews": list(constraints.SLEWS_PS)}

    # leave out both tables of an edge whose setup and hold overlap
    for entry in cell.constrained_pins:
        for edge in constraints.EDGES:
            pair = (constraints.Table("setup", edge, entry.pin, entry.held),
                    constraints.Table("hold", edge, entry.pin, entry.held))
            setup, hold = (tables.get(table.label(cell)) for table in pair)
            if setup is None or hold is None:
                continue
            faults = qa.overlap_faults(setup["values"], hold["values"], constraints.SLEWS_PS, constraints.SLEWS_PS)
            if faults:
                for table in pair:
                    misses[table.label(cell)] = f"setup plus hold is negative at {'; '.join(faults)}"
                    tables.pop(table.label(cell))
    return tables, misses


def assemble_capacitance(cell, results):
    """Pin capacitance, the larger of the two side states for each edge."""
    capacitance = {}
    errors = []
    for pin, result in zip(cell.inputs, results):
        if result.error:
            errors.append(_first_line(result))
            continue
        rise = max(p["rise_ff"] for p in result.values["points"])
        fall = max(p["fall_ff"] for p in result.values["points"])
        if not (rise > 0 and fall > 0):
            errors.append(f"{cell.name} pin {pin}: capacitance {rise:g} / {fall:g} fF is not positive")
            continue
        capacitance[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                            "capacitance": max(rise, fall)}
    return capacitance, errors


def qcrit_decks(cell, corner, build, strikes, snapshots):
    """The critical-charge grid of every strike of the cell, and the timestep check on its first strike, each on
    the snapshots of its held states."""
    entries = strikes.of(cell.name) if strikes else ()
    if not entries:
        return []
    folder = build / "netlists"
    return ([qcrit.grid_deck(cell, corner, entry, folder, strikes.unseen_tau_fall_ps, snapshots) for entry in entries]
            + [qcrit.timestep_deck(cell, corner, entries[0], folder, snapshots)]
            + window.window_decks(cell, corner, strikes, folder, snapshots))


def snapshots_of(units, build, workers, strikes):
    """The snapshots of every held state that the units' strikes start from, taken in one pool."""
    states = []
    for cell, corner in units:
        try:
            kit.extract_cell(cell.name)
        except kit.CellMissing:
            continue
        states += qcrit.unit_states(cell, corner, strikes)
        states += window.window_states(cell, corner, strikes.of(cell.name) if strikes else ())
    return qcrit.take_snapshots(states, build, workers)


def unit_decks(cell, corner, build, strikes=None, snapshots=None):
    """Header source, header and every deck of one unit: clock-to-output, capacitance, constraint rows, the
    constraint check between grid points, then critical charge on the snapshots given."""
    header_path = liberty.shipped_seq_library(corner.process)
    header = liberty.read_header(header_path)
    thresholds = liberty.thresholds_from_header(header)
    netlist = write_netlist(cell, build / "netlists")
    decks = (clk2q_decks(cell, corner, netlist, thresholds) + pincap_decks(cell, corner, netlist)
             + comb_decks(cell, corner, netlist, thresholds))
    return header_path, header, (decks + constraints.row_decks(cell, corner, netlist, thresholds)
                                 + between.decks(cell, corner, netlist, thresholds)
                                 + qcrit_decks(cell, corner, build, strikes, snapshots or {}))


def run_longest_first(decks, workers, build, progress):
    """Run the decks in reverse and return the results in deck order."""
    # decks are planned cell by cell with the slew rising, and the x2 cells' loads are
    # larger, so the reverse order starts the longest decks first and the pool ends together
    order = list(reversed(range(len(decks))))
    ordered = pool.run([decks[index] for index in order], workers=workers, cache_dir=build / "cache",
                       run_root=build / "runs", progress=lambda index, result: progress(order[index], result))
    results = [None] * len(decks)
    for position, index in enumerate(order):
        results[index] = ordered[position]
    return results


class Progress:
    """Points done of points planned, per unit, printed as each deck ends."""

    def __init__(self, decks, units):
        self.points = [deck.points for deck in decks]
        self.unit_of = {}
        self.planned = {}
        self.done = {}
        for label, first, count in units:
            self.planned[label] = sum(self.points[first:first + count])
            self.done[label] = 0
            for index in range(first, first + count):
                self.unit_of[index] = label
        self.total = sum(self.points)
        self.finished = 0
        self.pace = pool.Pace(self.total)

    def __call__(self, index, result):
        label = self.unit_of[index]
        self.done[label] += self.points[index]
        self.finished += self.points[index]
        self.pace.add(self.points[index], result.cached)
        source = "cached" if result.cached else ("failed" if result.error else "run")
        print(f"ocf: {label}: {self.done[label]}/{self.planned[label]} points "
              f"({'/'.join(result.name.split('/')[-2:])} {source}); all units {self.finished}/{self.total}, "
              f"{self.pace.text()}", file=sys.stderr)


class IntegrityStop(Exception):
    """A strike broke a rule that guards the method; nothing is written."""


def characterise(units, build, workers, strikes=None):
    """Run every deck of the (cell, corner) units in one pool, then write each unit."""
    plans = []
    decks = []
    summaries = []
    snapshots = snapshots_of(units, build, workers, strikes)
    for cell, corner in units:
        try:
            header_path, header, unit_deck_list = unit_decks(cell, corner, build, strikes, snapshots)
        except kit.CellMissing as err:
            # a cell the kit lacks is a miss, and the other cells go on
            summaries.append(_write_absent(cell, corner, str(err), build))
            continue
        except qcrit.IntegrityError as err:
            raise IntegrityStop(str(err)) from None
        plans.append((cell, corner, header_path, header, unit_deck_list, len(decks)))
        decks += unit_deck_list
        points = sum(deck.points for deck in unit_deck_list)
        print(f"ocf: {cell.name} at {corner.name}: {len(unit_deck_list)} decks, {points} points planned",
              file=sys.stderr)
    grouped = _run_units([(cell, corner, first, unit_deck_list) for cell, corner, _, _, unit_deck_list, first in plans],
                         decks, workers, build, strikes)
    for (cell, corner, header_path, header, unit_deck_list, _), (unit_results, charge) in zip(plans, grouped):
        summaries.append(_write_unit(cell, corner, header_path, header, unit_deck_list, unit_results, build, charge,
                                     qcrit.snapshot_cpu(snapshots, cell, corner)))
    return summaries


def _run_units(spans, decks, workers, build, strikes):
    """Run the decks of every unit in one pool, and give each unit its results by deck kind and its critical
    charge; a broken method rule stops the run before any unit is written."""
    progress = Progress(decks, [(f"{cell.name} at {corner.name}", first, len(unit_list))
                                for cell, corner, first, unit_list in spans])
    results = run_longest_first(decks, workers, build, progress)
    found = []
    for cell, corner, first, unit_list in spans:
        grouped = {}
        for deck, result in zip(unit_list, results[first:first + len(unit_list)]):
            grouped.setdefault(deck_kind(deck.name), []).append(result)
        groups, charge_misses, integrity, record = qcrit.assemble(
            cell, corner, strikes.of(cell.name) if strikes else (), grouped.get("qcrit", []),
            grouped.get("timestep", []))
        profiles, window_misses, window_integrity = window.assemble(cell, corner, strikes, grouped.get("window", []))
        grouped["profiles"] = profiles
        found.append((grouped, (groups, {**charge_misses, **window_misses}, integrity + window_integrity, record)))
    stops = [message for _, (_, _, integrity, _) in found for message in integrity]
    if stops:
        raise IntegrityStop("\n".join(stops))
    return found


def charge_units(units, build, workers, strikes):
    """The critical charge of units alone, in one pool: the snapshots taken, and for each unit its charge, its
    grid results and its charge figures."""
    decks = []
    spans = []
    snapshots = snapshots_of(units, build, workers, strikes)
    for cell, corner in units:
        try:
            unit_list = qcrit_decks(cell, corner, build, strikes, snapshots)
        except qcrit.IntegrityError as err:
            raise IntegrityStop(str(err)) from None
        spans.append((cell, corner, len(decks), unit_list))
        decks += unit_list
    return snapshots, [(cell, corner, charge, grouped,
                        charge_figures(grouped.get("qcrit", []) + grouped.get("timestep", []),
                                        qcrit.snapshot_cpu(snapshots, cell, corner)))
                       for (cell, corner, _, _), (grouped, charge) in zip(spans, _run_units(spans, decks, workers, build,
                                                                                           strikes))]


def constraint_units(units, build, workers):
    """The setup and hold tables of units alone, with their check between grid points, in one pool: for each unit
    its tables, its misses by key, its results by deck kind and the check's rows."""
    decks = []
    spans = []
    for cell, corner in units:
        header_path = liberty.shipped_seq_library(corner.process)
        thresholds = liberty.thresholds_from_header(liberty.read_header(header_path))
        netlist = write_netlist(cell, build / "netlists")
        unit_list = (constraints.row_decks(cell, corner, netlist, thresholds)
                     + between.decks(cell, corner, netlist, thresholds))
        spans.append((cell, corner, len(decks), unit_list))
        decks += unit_list
    progress = Progress(decks, [(f"{cell.name} at {corner.name}", first, len(unit_list))
                                for cell, corner, first, unit_list in spans])
    results = run_longest_first(decks, workers, build, progress)
    found = {}
    for cell, corner, first, unit_list in spans:
        grouped = {}
        for deck, result in zip(unit_list, results[first:first + len(unit_list)]):
            grouped.setdefault(deck_kind(deck.name), []).append(result)
        tables, misses, rows = checked_constraints(cell, corner, grouped, build)
        found[(cell.name, corner.name)] = (tables, misses, grouped, rows)
    return found


def write_charged(cell, corner, build, text, unit_decks_list, header_path, groups, grouped):
    """A unit written with new critical charge: its Liberty text, its manifest over every deck, its CSV rows and
    its window profiles."""
    lib_path = build / "lib" / corner.name / f"{cell.name}.lib"
    lib_path.parent.mkdir(parents=True, exist_ok=True)
    lib_path.write_text(text)
    _write_qcrit_rows(cell, corner, groups, grouped.get("qcrit", []), build)
    _write_window_rows(cell, corner, grouped.get("profiles", []), build)
    manifests.write_manifest(lib_path, manifests.manifest(cell, corner, unit_decks_list, GENERATOR, header_path))
    return lib_path


def slowest_points(arc_results):
    """The point with the longest clock-to-output delay, and the one that used most of its settle window."""
    points = [p for r in arc_results if not r.error for p in r.values["points"]]
    if not points:
        return None
    delay = max(points, key=lambda p: (max(p["cell_rise"], p["cell_fall"]), p["slew_ps"], p["load_ff"]))
    settle = max(points, key=lambda p: (p["settle_used_ps"] / p["settle_window_ps"], p["slew_ps"], p["load_ff"]))
    return {
        "delay": {"slew_ps": delay["slew_ps"], "load_ff": delay["load_ff"],
                  "delay_ps": round(max(delay["cell_rise"], delay["cell_fall"]), 3)},
        "settle": {"slew_ps": settle["slew_ps"], "load_ff": settle["load_ff"],
                   "used_ps": round(settle["settle_used_ps"], 1), "window_ps": round(settle["settle_window_ps"], 1)},
    }


def charge_figures(results, snapshot_cpu_s=0.0):
    """Strike runs and their ngspice CPU time, with the job's first run and the unit's snapshots."""
    done = [r for r in results if not r.error]
    return {"runs": sum(r.values.get("runs", 0) for r in done), "snapshot_cpu_s": round(snapshot_cpu_s, 1),
            "cpu_s": round(sum(r.values.get("cpu_s", 0.0) + _deck_cpu(r) for r in done) + snapshot_cpu_s, 1)}


def _write_qcrit_rows(cell, corner, groups, grid_results, build):
    """The unit's rows of the critical-charge CSV, each naming the deck hash of the job that found it."""
    path = build / "qcrit" / corner.name / f"{cell.name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    runs = {}
    for result in grid_results:
        # a grid job is named by its group's label
        runs[result.name.split("/")[-1]] = f"deck {result.key[:16]}"
    rows = report.qcrit_rows(cell.name, groups, specs.extrapolated(corner), runs)
    report.write_qcrit_csv(path, rows, GENERATOR)


def _write_window_rows(cell, corner, profiles, build):
    """The unit's rows of the window CSV; a unit without strikes writes none."""
    path = build / "window" / corner.name / f"{cell.name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    window.write_window_csv(path, profiles, GENERATOR)


def _write_summary(build, summary):
    path = build / "units" / summary["corner"] / f"{summary['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    for key, reason in summary["misses"].items():
        print(f"ocf: miss {key}: {reason}", file=sys.stderr)
    return summary


def _write_absent(cell, corner, reason, build):
    lib_path = build / "lib" / corner.name / f"{cell.name}.lib"
    lib_path.unlink(missing_ok=True)
    manifests.manifest_path(lib_path).unlink(missing_ok=True)
    return _write_summary(build, {"cell": cell.name, "corner": corner.name, "header_from": None,
                                  "decks": 0, "cached": 0, "cpu_s": 0.0,
                                  "misses": {f"cell:{cell.name}": reason}})


def checked_constraints(cell, corner, grouped, build):
    """The setup and hold tables of a unit with those that miss between grid points left out, the misses of both
    kinds by key, and the check's rows, written to the unit's CSV."""
    tables, found_misses = assemble_constraints(cell, grouped.get("constraint", []))
    rows = between.rows(cell, corner, tables, grouped.get("between", []))
    missed = {**found_misses, **between.misses(rows, tables)}
    for label in missed:
        tables.pop(label, None)
    between.write_rows(build / "between" / corner.name / f"{cell.name}.csv", rows, GENERATOR)
    return tables, {f"arc:{cell.name}/{corner.name}/{label}": reason for label, reason in missed.items()}, rows


def constraint_figures(results):
    """Trials and ngspice CPU time of the constraint rows, with the runs per point and the trials run again with
    Gear's integration."""
    done = [r for r in results if not r.error]
    runs = sum(r.values["runs"] for r in done)
    points = sum(len(r.values["points"]) for r in done)
    return {"points": points, "runs": runs, "runs_per_point": round(runs / points, 2) if points else None,
            "retries": sum(r.values["retries"] for r in done),
            "cpu_s": round(sum(r.values["cpu_s"] + _deck_cpu(r) for r in done), 1)}


def between_figures(rows, results):
    """Points of the constraint check between grid points, those outside or not found, the worst, the CPU and the
    trials run again with Gear's integration."""
    figures = between.summary(rows)
    mine = next(iter(figures.values()), {"points": 0, "worst": None, "median_ps": None, "outside": 0,
                                         "not found": 0})
    run = constraint_figures(results)
    return {**mine, "cpu_s": run["cpu_s"], "retries": run["retries"]}


def _deck_cpu(result):
    """CPU time of a deck's first ngspice run, as run now or as stored with its cached result."""
    return result.cpu_s if not result.cached else (result.cpu_s_stored or 0.0)


def _write_unit(cell, corner, header_path, header, unit_deck_list, grouped, build, charge=([], {}, [], {}),
                snapshot_cpu_s=0.0):
    constraint_results = grouped.get("constraint", [])
    groups, charge_misses, _, charge_record = charge
    cap_results = grouped.get("pincap", [])
    capacitance, cap_errors = assemble_capacitance(cell, cap_results)
    tables, constraint_misses, between_rows = checked_constraints(cell, corner, grouped, build)
    results = [result for kind, group in grouped.items() if kind != "profiles" for result in group]

    # each delay arc, or the reasons it misses
    misses = {}
    arcs = {}
    for kind, name in arc_keys(cell).items():
        arcs[kind], arc_misses = assemble_arc(cell, grouped.get(kind, []))
        if arc_misses:
            misses[f"arc:{cell.name}/{corner.name}/{name}"] = "; ".join(arc_misses)
    misses.update(constraint_misses)
    if cap_errors:
        misses[f"ocf:liberty:{cell.name}/{corner.name}/present"] = "; ".join(cap_errors)
    misses.update(charge_misses)

    lib_path = build / "lib" / corner.name / f"{cell.name}.lib"
    lib_path.parent.mkdir(parents=True, exist_ok=True)
    if cap_errors:
        lib_path.unlink(missing_ok=True)
        manifests.manifest_path(lib_path).unlink(missing_ok=True)
    else:
        area = kit.cell_area(cell.name)
        text = liberty.library_text(corner, header, [
            liberty.cell_text(cell, area, capacitance, timing.loads_ff(cell.drive), arcs.get("clk2q"), tables,
                              arcs.get("comb"), qcrit=groups)], GENERATOR, cell.name)
        lib_path.write_text(text)
        _write_qcrit_rows(cell, corner, groups, grouped.get("qcrit", []), build)
        _write_window_rows(cell, corner, grouped.get("profiles", []), build)
        manifests.write_manifest(lib_path, manifests.manifest(cell, corner, unit_deck_list, GENERATOR, header_path))

    summary = {
        "cell": cell.name, "corner": corner.name, "header_from": header_path.name,
        "slowest": slowest_points(grouped.get("clk2q", []) + grouped.get("comb", [])),
        "constraints": constraint_figures(constraint_results),
        "between": between_figures(between_rows, grouped.get("between", [])),
        "qcrit": {**charge_record, **charge_figures(grouped.get("qcrit", []) + grouped.get("timestep", []),
                                                     snapshot_cpu_s)},
        "window": charge_figures(grouped.get("window", [])),
        "decks": len(results), "cached": sum(r.cached for r in results),
        "cpu_s": round(sum(_deck_cpu(r) for r in results) + snapshot_cpu_s
                       + sum(r.values.get("cpu_s", 0.0) for r in results
                             if not r.error and deck_kind(r.name) in ("constraint", "between", "qcrit", "timestep",
                                                                         "window")),
                       1),
        "misses": misses,
    }
    return _write_summary(build, summary)
