"""Signoff figures and the critical-charge CSV"""

import json
import math
import re
from pathlib import Path

from ocf import generated, liberty, specs

QCRIT_COLUMNS = ("cell", "node", "polarity", "when", "stored_state", "output_load_ff", "tau_rise_ps", "tau_fall_ps",
                 "qcrit_fc", "peak_ua", "temperature_extrapolated", "run")


class ReportError(Exception):
    pass


def load(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no signoff report") from None
    except ValueError as err:
        raise ReportError(f"{path}: not valid JSON ({err})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks section")
    return report


def worst_arc_errors(report, corner=None, by_arc=False):
    """The worst table-to-ngspice error of each kind (delay, slew) among signoff's arcs items, of one corner or all.

    With by_arc the kinds are split by arc as signoff names it (delay CLK-Q, delay D-Q, ...)."""
    arcs = report["checks"].get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError("signoff report has no arcs items")
    worst = {}
    for item in arcs["items"]:
        name = item.get("name", "")
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew") or (corner and parts[1] != corner):
            continue
        try:
            table = float(item["table_ps"])
            simulated = [float(v) for v in item["ngspice_ps"]]
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"arcs item {name} has no table_ps and ngspice_ps") from None
        if not simulated:
            raise ReportError(f"arcs item {name} has no ngspice value")
        if any(v <= 0 for v in simulated):
            raise ReportError(f"arcs item {name} has an ngspice value of zero or less")
        error_ps, error_pct = max(((table - v, 100 * (table - v) / v) for v in simulated), key=lambda e: abs(e[1]))
        kind = f"{parts[2]} {parts[3]}" if by_arc and len(parts) > 3 else parts[2]
        if kind not in worst or abs(error_pct) > abs(worst[kind][1]):
            worst[kind] = (name, error_pct, error_ps, item.get("status"))
    if not worst:
        where = f" at {corner}" if corner else ""
        raise ReportError(f"signoff report has no delay or slew items{where}")
    return worst


def figure(report, name):
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)):
        raise ReportError(f"signoff report has no figure {name}")
    return float(value)


def peak_ua(qcrit_fc, tau_rise_ps, tau_fall_ps):
    """Peak of the double-exponential current that carries the charge, I0 (exp(-t/tf) - exp(-t/tr))."""
    tr, tf = tau_rise_ps, tau_fall_ps
    if not 0 < tr < tf:
        raise ReportError(f"rise constant {tr:g} ps is not positive and below the fall constant {tf:g} ps")
    # fC per ps is mA, so the factor of 1000 gives uA
    i0 = 1000 * qcrit_fc / (tf - tr)
    tp = math.log(tf / tr) * tf * tr / (tf - tr)
    return i0 * (math.exp(-tp / tf) - math.exp(-tp / tr))


def group_label(group):
    """A group's name: node and polarity, with its held levels where it has them."""
    return specs.strike_label(group["node"], group["polarity"], group.get("held", ()))


def qcrit_rows(cell_name, groups, extrapolated, runs):
    """One CSV row per storage node, polarity, held levels and fall constant of a cell's critical-charge groups,
    as text; runs gives each group's run by its name."""
    rows = []
    for group in groups:
        label = group_label(group)
        run = runs.get(label)
        if run is None:
            raise ReportError(f"{cell_name}: no run given for {label}")
        if not run or re.search(r'[,"\r\n]', run):
            raise ReportError(f"{cell_name}: run '{run}' of {label} is empty or holds a comma, quote "
                              "or line break")
        for tau_fall, charge in zip(group["tau_fall_ps"], group["qcrit_fc"], strict=True):
            # the peak follows from the charge as written, so that the Liberty alone gives it again
            charge = float(liberty.qcrit_number(charge))
            rows.append({
                "cell": cell_name, "node": group["node"], "polarity": group["polarity"],
                "when": specs.held_condition(group.get("held", ())),
                "stored_state": str(int(group["stored_state"])),
                "output_load_ff": liberty.load_number(group["output_load_ff"]),
                "tau_rise_ps": liberty.time_number(group["tau_rise_ps"]),
                "tau_fall_ps": liberty.time_number(tau_fall),
                "qcrit_fc": liberty.qcrit_number(charge),
                "peak_ua": f"{peak_ua(charge, group['tau_rise_ps'], tau_fall):.5g}",
                "temperature_extrapolated": "true" if extrapolated else "false",
                "run": run})
    return rows


def write_qcrit_csv(path, rows, generator):
    return generated.write(path, QCRIT_COLUMNS, rows, generator, ReportError)


def read_qcrit_csv(path):
    """The rows of a critical-charge CSV as text by column; row k stands on line k + 3."""
    rows = []
    for number, row in generated.read(path, QCRIT_COLUMNS, "critical-charge CSV", ReportError):
        if row["stored_state"] not in ("0", "1") or row["temperature_extrapolated"] not in ("true", "false"):
            raise ReportError(f"{path} line {number}: stored_state or temperature_extrapolated cannot be read")
        for column in ("output_load_ff", "tau_rise_ps", "tau_fall_ps", "qcrit_fc", "peak_ua"):
            try:
                value = float(row[column])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{path} line {number}: {column} '{row[column]}' is not a number")
        rows.append(row)
    return rows


def replace_cell_rows(path, cell_name, rows, generator):
    """The CSV with one cell's rows replaced where they stood, or added last; other cells keep their order."""
    return generated.replace_cell_rows(path, cell_name, rows, read_qcrit_csv,
                                       lambda target, found: write_qcrit_csv(target, found, generator), ReportError)


def _liberty_rows(lib_path, cell_name):
    """The rows that a committed unit's critical-charge groups stand for, by cell, node, polarity and tau_fall."""
    head = liberty.read_head(lib_path)
    match = re.search(r"^\s*ocf_temperature_extrapolated\s*:\s*(true|false)\s*;", head, re.M)
    if not match:
        raise liberty.LibertyError(f"{lib_path}: no ocf_temperature_extrapolated flag")
    groups = liberty.read_qcrit(lib_path, cell_name)
    runs = {group_label(group): "-" for group in groups}
    try:
        rows = qcrit_rows(cell_name, groups, match.group(1) == "true", runs)
    except (ReportError, ValueError) as err:
        raise liberty.LibertyError(f"{lib_path}: {err}") from None
    return {_row_key(row): row for row in rows}, [
        (group["node"], group["polarity"], specs.held_condition(group.get("held", ()))) for group in groups]


def _row_key(row):
    return row["cell"], row["node"], row["polarity"], row["when"], row["tau_fall_ps"]


def _named(key):
    cell, node, polarity, when, tau_fall = key
    return f"{cell} {node} {polarity}{f' ({when})' if when else ''} at tau_fall {tau_fall} ps"


def qcrit_csv_problems(csv_path, lib_paths):
    """Where the critical-charge CSV and the committed units of its corner disagree, row by row."""
    rows = read_qcrit_csv(csv_path)
    libs = {Path(path).stem: Path(path) for path in lib_paths}
    problems = []

    # read the rows that each unit stands for
    expected = {}
    groups = {}
    for cell_name, lib_path in libs.items():
        try:
            expected[cell_name], groups[cell_name] = _liberty_rows(lib_path, cell_name)
        except liberty.LibertyError as err:
            problems.append(str(err))

    # compare every row with its unit
    seen = set()
    no_file = set()
    compared = ("stored_state", "output_load_ff", "tau_rise_ps", "qcrit_fc", "peak_ua", "temperature_extrapolated")
    for number, row in enumerate(rows, 3):
        key = _row_key(row)
        where = f"{csv_path} line {number}"
        if row["cell"] not in libs:
            if row["cell"] not in no_file:
                problems.append(f"{where}: {row['cell']} has rows but no Liberty file")
                no_file.add(row["cell"])
            continue
        if row["cell"] not in expected:
            continue
        if key in seen:
            problems.append(f"{where}: {_named(key)} has a second row")
            continue
        seen.add(key)
        lib_row = expected[row["cell"]].get(key)
        if lib_row is None:
            problems.append(f"{where}: {_named(key)} has a row but no critical charge in {libs[row['cell']]}")
            continue
        for column in compared:
            if row[column] != lib_row[column]:
                problems.append(f"{where}: {_named(key)} has {column} {row[column]}, "
                                f"{libs[row['cell']]} gives {lib_row[column]}")

    # every group of every unit needs its rows
    for cell_name, lib_rows in expected.items():
        for node, polarity, when in groups[cell_name]:
            missing = [key for key in lib_rows if key[1:4] == (node, polarity, when) and key not in seen]
            if len(missing) == sum(key[1:4] == (node, polarity, when) for key in lib_rows):
                falls = ", ".join(key[4] for key in missing)
                problems.append(f"{libs[cell_name]}: {cell_name} {node} {polarity}{f' ({when})' if when else ''} "
                                f"has no rows in {csv_path} (tau_fall {falls} ps)")
                continue
            problems += [f"{libs[cell_name]}: {_named(key)} has no row in {csv_path}" for key in missing]
    return problems
