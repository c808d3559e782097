"""Stale committed units"""

import json
import math
import sys
from pathlib import Path

from ocf import characterise, constraints, kit, liberty, manifests, pool, qcrit, timing
from ocf.measure import MeasureError

SPOT_SLEW_PS = 40
SPOT_LOAD_INDEX = 2
SPOT_DATA_SLEW_PS = 20
SPOT_CLOCK_SLEW_PS = 80
REBUILT_PCT = 1.0
CAPACITANCE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")


class StaleError(Exception):
    pass


def read_manifest(path):
    try:
        document = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StaleError(f"{path}: manifest is missing") from None
    except (OSError, UnicodeDecodeError, ValueError) as err:
        raise StaleError(f"{path}: manifest cannot be read ({err})") from None
    if not isinstance(document, dict):
        raise StaleError(f"{path}: manifest is not a JSON object")
    for key, kind in (("generator", str), ("cell", str), ("corner", str), ("decks", dict),
                      ("files", dict), ("osdi", str), ("ngspice", str)):
        if not isinstance(document.get(key), kind):
            raise StaleError(f"{path}: manifest has no {key} of type {kind.__name__}")
    if not document["decks"]:
        raise StaleError(f"{path}: manifest lists no decks")
    return document


def manifest_differences(committed, current):
    """What differs between a committed manifest and the one filled from the current sources."""
    problems = []
    for name in sorted(set(committed["decks"]) | set(current["decks"])):
        if name not in current["decks"]:
            problems.append(f"deck {name} is in the manifest but no longer filled")
        elif name not in committed["decks"]:
            problems.append(f"deck {name} is filled now but not in the manifest")
        elif committed["decks"][name] != current["decks"][name]:
            problems.append(f"deck {name} differs from its manifest")
    for name in sorted(set(committed["files"]) | set(current["files"])):
        if committed["files"].get(name) != current["files"].get(name):
            problems.append(f"input file {name} differs from its manifest")
    for key, what in (("osdi", "bsimcmg.osdi"), ("ngspice", "ngspice version")):
        if committed[key] != current[key]:
            problems.append(f"{what} differs from its manifest")
    if (committed["cell"], committed["corner"]) != (current["cell"], current["corner"]):
        problems.append(f"manifest names {committed['cell']} at {committed['corner']}")
    return problems


def read_unit(lib_path, cell):
    """A committed unit's values in the form characterise hands to the writer: the capacitance of each input,
    the delay arcs by kind, the constraint tables by label, and the critical-charge groups in file order."""
    try:
        pins = liberty.read_pins(lib_path, cell)
        capacitance = {}
        for pin in cell.inputs:
            for key in CAPACITANCE_KEYS:
                if pins[pin].get(key) is None:
                    raise StaleError(f"{lib_path}: pin {pin} has no {key}")
            capacitance[pin] = {key: float(pins[pin].get(key)) for key in CAPACITANCE_KEYS}

        # read each delay arc, the clock gate's from its two groups
        found = liberty.arc_tables(lib_path, pins, cell)
        arcs = {}
        for kind, related, types in _arc_groups(cell):
            for (pin, timing_type, name), table in found.items():
                if pin == related and timing_type in types:
                    slews, loads, values = liberty.read_table(table, f"{lib_path} {name}")
                    arcs.setdefault(kind, {"slews": slews, "loads": loads})[name] = values
            if kind in arcs and set(arcs[kind]) != {"slews", "loads", *liberty.TABLES}:
                missing = sorted(set(liberty.TABLES) - set(arcs[kind]))
                raise StaleError(f"{lib_path}: no {', '.join(missing)} table from {related} to {cell.output}")

        # read the constraint tables of every constrained pin
        tables = {}
        for entry in cell.constrained_pins:
            found = liberty.constraint_tables(lib_path, pins, cell, entry.pin, cell.when(entry))
            for (timing_type, name), table in found.items():
                label = f"{cell.pin_label(entry)}_{timing_type}_{name}"
                data_slews, clock_slews, values = liberty.read_table(table, f"{lib_path} {label}")
                tables[label] = {
                    "timing_type": timing_type, "group": name, "pin": entry.pin, "held": entry.held,
                    "values": values, "data_slews": data_slews, "clock_slews": clock_slews}
        return capacitance, arcs, tables, liberty.read_qcrit(lib_path, cell.name)
    except liberty.LibertyError as err:
        raise StaleError(str(err)) from None


def rewritten_text(lib_path, cell, corner, header, unit=None):
    """The text that the current writer makes of the values read back from a committed unit."""
    capacitance, arcs, tables, qcrit = unit or read_unit(lib_path, cell)
    try:
        text = liberty.cell_text(cell, kit.cell_area(cell.name), capacitance, timing.loads_ff(cell.drive),
                                 arcs.get("clk2q"), tables, arcs.get("comb"), qcrit)
    except liberty.LibertyError as err:
        raise StaleError(f"{lib_path}: {err}") from None
    return liberty.library_text(corner, header, [text], characterise.GENERATOR, cell.name)


def text_differences(lib_path, text):
    """The first line where a committed Liberty file differs from the text given, or nothing."""
    committed = Path(lib_path).read_text().splitlines()
    for number, (was, now) in enumerate(zip(committed, text.splitlines()), 1):
        if was != now:
            return [f"{lib_path} line {number} is not what the writer makes of its values: {was.strip()!r}, "
                    f"the writer gives {now.strip()!r}"]
    if len(committed) != len(text.splitlines()):
        return [f"{lib_path} has {len(committed)} lines, the writer makes {len(text.splitlines())} of its values"]
    return []


def committed_units(committed):
    """(corner, cell, Liberty path) of every committed unit, each with a manifest beside it."""
    root = Path(committed)
    if not root.is_dir():
        raise StaleError(f"{root}: no committed libraries")
    units = []
    for path in sorted(root.glob("*/*.lib")):
        units.append((path.parent.name, path.stem, path))
    for path in sorted(root.glob(f"*/*{manifests.MANIFEST_SUFFIX}")):
        lib_path = path.with_name(path.name[:-len(manifests.MANIFEST_SUFFIX)] + ".lib")
        if not lib_path.is_file():
            raise StaleError(f"{path}: manifest without its Liberty {lib_path.name}")
    if not units:
        raise StaleError(f"{root}: no committed libraries")
    return units


def _spot_name(kind, cell, name, load):
    # the clock arc keeps the bare table name, the combinational arc is named by its input
    prefix = "" if kind == "clk2q" else f"{timing.comb_arc(cell)[0]} to {cell.output} "
    return f"{prefix}{name} at slew {SPOT_SLEW_PS} ps, load {load:g} fF"


def committed_spot_values(lib_path, cell, unit=None):
    """The committed values that the spot runs of one unit reproduce, and the delay arcs that the file has."""
    capacitance, arcs, _, _ = unit or read_unit(lib_path, cell)
    values = {f"pin {pin} {key}": figures[key] for pin, figures in capacitance.items() for key in CAPACITANCE_KEYS}
    load = timing.loads_ff(cell.drive)[SPOT_LOAD_INDEX]
    try:
        for kind, arc in arcs.items():
            for name in liberty.TABLES:
                values[_spot_name(kind, cell, name, load)] = liberty.grid_point(
                    arc["slews"], arc["loads"], arc[name], SPOT_SLEW_PS, load, f"{lib_path} {name}")
    except liberty.LibertyError as err:
        raise StaleError(str(err)) from None
    return values, set(arcs)


def _arc_groups(cell):
    """Each delay arc of the cell by kind, with its related pin and the timing types that hold its tables."""
    groups = []
    keys = characterise.arc_keys(cell)
    if "clk2q" in keys:
        groups.append(("clk2q", cell.clock, ("rising_edge", "falling_edge")))
    if "comb" in keys:
        groups.append(("comb", timing.comb_arc(cell)[0], ("combinational", "combinational_rise", "combinational_fall")))
    return groups


def committed_constraint_values(lib_path, cell, unit=None):
    """Each committed constraint table of every constrained pin at the spot grid point, by table label."""
    _, _, tables, _ = unit or read_unit(lib_path, cell)
    try:
        return {label: liberty.grid_point(entry["data_slews"], entry["clock_slews"], entry["values"],
                                          SPOT_DATA_SLEW_PS, SPOT_CLOCK_SLEW_PS,
                                          f"{lib_path} {entry['timing_type']} {entry['group']}")
                for label, entry in tables.items()}
    except liberty.LibertyError as err:
        raise StaleError(str(err)) from None


def spot_decks(cell, corner, netlist, thresholds, arcs, written=None):
    """One point of each delay arc that the unit has, the capacitance decks, and last the tightness job of its
    constraint tables where it has any."""
    load = timing.loads_ff(cell.drive)[SPOT_LOAD_INDEX]
    decks = []
    if "clk2q" in arcs:
        decks.append(timing.clk2q_deck(cell, corner, netlist, thresholds, [SPOT_SLEW_PS], [load], "spot"))
    if "comb" in arcs:
        decks.append(timing.comb_deck(cell, corner, netlist, thresholds, [SPOT_SLEW_PS], [load], "spot"))
    decks += characterise.pincap_decks(cell, corner, netlist)
    if written:
        decks.append(constraints.tightness_deck(cell, corner, netlist, thresholds, written,
                                                SPOT_DATA_SLEW_PS, SPOT_CLOCK_SLEW_PS))
    return decks


def measured_spot_values(cell, results, arcs):
    """The spot runs' values under the names of committed_spot_values, without the tightness job."""
    errors = [f"{r.name}: {r.error.splitlines()[0]}" for r in results if r.error]
    if errors:
        raise StaleError("; ".join(errors))
    values = {}
    for kind in ("clk2q", "comb"):
        if kind not in arcs:
            continue
        point, = results[0].values["points"]
        for name in liberty.TABLES:
            values[_spot_name(kind, cell, name, point["load_ff"])] = point[name]
        results = results[1:]
    capacitance, cap_errors = characterise.assemble_capacitance(cell, results)
    if cap_errors:
        raise StaleError("; ".join(cap_errors))
    for pin, figures in capacitance.items():
        for key in CAPACITANCE_KEYS:
            values[f"pin {pin} {key}"] = figures[key]
    return values


def tightness_problems(values):
    """What a tightness job found wrong: a written value that fails, or one 1 ps short that passes."""
    problems = []
    for label, entry in sorted(values["tables"].items()):
        if not entry["at"]["passed"]:
            problems.append(f"{label} fails at its written {entry['value_ps']:g} ps ({entry['at']['reason']})")
        if entry["short"]["passed"]:
            problems.append(f"{label} still passes 1 ps short of its written {entry['value_ps']:g} ps")
    return problems



def spot_differences(committed, measured):
    problems = []
    for name in sorted(set(committed) | set(measured)):
        if name not in measured or name not in committed:
            problems.append(f"{name} is not in both the committed file and the spot run")
            continue
        difference = measured[name] - committed[name]
        if not abs(difference) <= abs(committed[name]) * REBUILT_PCT / 100:
            percent = 100 * difference / committed[name] if committed[name] else math.inf
            problems.append(f"{name}: committed {committed[name]:g}, spot run {measured[name]:g} ({percent:+.2f}%)")
    return problems


def check(cells, corners, committed, build, workers, pending=(), spot=True, strikes=None):
    """Input and spot-point problems of every committed unit, by unit, and the units checked; the critical
    charge's spot point is its playback, run apart."""
    cells = {c.name: c for c in cells}
    corners = {c.name: c for c in corners}
    inputs = {}
    spots = {}
    plans = []
    decks = []
    checked = []

    # the snapshots that the strike decks of every committed unit start from
    known = [(cells[cell_name], corners[corner_name]) for corner_name, cell_name, _ in committed_units(committed)
             if cell_name in cells and corner_name in corners]
    snapshots = characterise.snapshots_of(known, build, workers, strikes)
    for corner_name, cell_name, lib_path in committed_units(committed):
        unit = f"{cell_name} at {corner_name}"
        if cell_name not in cells or corner_name not in corners:
            inputs[unit] = [f"{lib_path} is committed but the unit is not in the cell list or corner specs"]
            continue
        cell, corner = cells[cell_name], corners[corner_name]
        checked.append(unit)

        # compare the inputs, without simulating
        try:
            header_path, header, unit_deck_list = characterise.unit_decks(cell, corner, build, strikes, snapshots)
        except (liberty.LibertyError, kit.KitError, qcrit.IntegrityError) as err:
            inputs[unit] = [str(err)]
            continue
        unit_values = None
        try:
            current = manifests.manifest(cell, corner, unit_deck_list, characterise.GENERATOR, header_path)
            found = manifest_differences(read_manifest(manifests.manifest_path(lib_path)), current)
            unit_values = read_unit(lib_path, cell)
            found += text_differences(lib_path, rewritten_text(lib_path, cell, corner, header, unit_values))
        except (StaleError, manifests.ManifestError, kit.KitError) as err:
            found = [str(err)]
        if found:
            inputs[unit] = found
        if not spot:
            continue

        # plan the spot runs; an arc left out of the file must stand in the pending list
        try:
            committed_values, arcs = committed_spot_values(lib_path, cell, unit_values)
            for kind, name in characterise.arc_keys(cell).items():
                arc_key = f"arc:{cell_name}/{corner_name}/{name}"
                if kind not in arcs and arc_key not in pending:
                    raise StaleError(f"{lib_path} has no {name.replace('_', ' ')} arc and no pending row {arc_key}")
            written = committed_constraint_values(lib_path, cell, unit_values)
            for table in constraints.tables(cell):
                key = f"arc:{cell_name}/{corner_name}/{table.label(cell)}"
                if table.label(cell) not in written and key not in pending:
                    raise StaleError(f"{lib_path} has no {table.label(cell)} table and no pending row {key}")
            netlist = dict(unit_deck_list[0].files)["cell.sp"]
            spot_list = spot_decks(cell, corner, netlist, liberty.thresholds_from_header(header), arcs, written)
        except (StaleError, kit.KitError, MeasureError) as err:
            spots[unit] = [str(err)]
            continue
        plans.append((unit, cell, committed_values, arcs, bool(written), len(decks), len(spot_list)))
        decks += spot_list

    # run the spot points of every unit in one pool
    results = pool.run(decks, workers=workers, cache_dir=build / "cache", run_root=build / "runs") if decks else []
    spotted = []
    for unit, cell, committed_values, arcs, tight, first, count in plans:
        unit_results = results[first:first + count]
        found = []
        if tight:
            last = unit_results.pop()
            found = ([f"{last.name}: {last.error.splitlines()[0]}"] if last.error
                     else tightness_problems(last.values))
        try:
            found += spot_differences(committed_values, measured_spot_values(cell, unit_results, arcs))
        except StaleError as err:
            found.append(str(err))
        if found:
            spots[unit] = found
        spotted.append(unit)
    return {"checked": checked, "spot_checked": spotted, "inputs_stale": inputs, "spot_failed": spots}


def failed(record):
    return bool(record["inputs_stale"] or record["spot_failed"])


def report(record, out=sys.stderr):
    for unit in record["checked"]:
        inputs = "stale" if unit in record["inputs_stale"] else "current"
        if unit not in record["spot_checked"]:
            spot = "failed" if unit in record["spot_failed"] else "not run"
        else:
            spot = "failed" if unit in record["spot_failed"] else "passed"
        print(f"stale: {unit}: inputs {inputs}, spot points {spot}", file=out)
    for kind in ("inputs_stale", "spot_failed"):
        for unit, found in sorted(record[kind].items()):
            for problem in found:
                print(f"stale: {unit}: {problem}", file=out)
    print(f"stale: {len(record['checked'])} committed units, {len(record['spot_checked'])} spot-checked, "
          f"{len(record['inputs_stale'])} with stale inputs, {len(record['spot_failed'])} failing spot points", file=out)
