"""Table differences between two libraries"""

import math

from ocf import liberty


class CompareError(Exception):
    pass


def _numbers(group, name):
    return [float(v) for v in group.get_array(name)[0]]


def _table(group, what):
    try:
        index_1, index_2 = _numbers(group, "index_1"), _numbers(group, "index_2")
        values = [[float(v) for v in row] for row in group.get_array("values")]
    except (TypeError, ValueError, IndexError) as err:
        raise CompareError(f"{what}: table cannot be read ({err})") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CompareError(f"{what}: values are not {len(index_1)}x{len(index_2)}")
    return index_1, index_2, values


def tables(path, cell):
    """The clock arc's delay and slew tables and the data pin's constraint tables, by name."""
    pins = liberty.read_pins(path, cell)
    found = {}
    arc = liberty.clock_arc(path, pins, cell)
    if arc is not None:
        for name in liberty.TABLES:
            group = arc.get_group(name)
            if group is not None:
                found[name] = _table(group, f"{path} {name}")
    for entry in pins[cell.data].get_groups("timing"):
        timing_type = str(entry.get("timing_type"))
        for name in ("rise_constraint", "fall_constraint"):
            group = entry.get_group(name)
            if group is not None:
                found[f"{timing_type} {name}"] = _table(group, f"{path} {timing_type} {name}")
    return found


def differences(reference_path, path, cell):
    """The largest difference of each table from the reference, relative for delay and slew, in ps for constraints."""
    reference = tables(reference_path, cell)
    current = tables(path, cell)
    if set(reference) != set(current):
        only = sorted(set(reference) ^ set(current))
        raise CompareError(f"{cell.name}: tables in only one of {reference_path} and {path}: {', '.join(only)}")
    rows = []
    for name in sorted(reference):
        x_ref, y_ref, values_ref = reference[name]
        x, y, values = current[name]
        if x != x_ref or y != y_ref:
            raise CompareError(f"{cell.name} {name}: the index differs from the reference")
        if not all(math.isfinite(v) for row in values for v in row):
            raise CompareError(f"{cell.name} {name}: a value is not finite")
        relative = name in liberty.TABLES
        worst = None
        for i, row in enumerate(values):
            for j, value in enumerate(row):
                was = values_ref[i][j]
                if relative and was == 0:
                    raise CompareError(f"{cell.name} {name}: reference value 0 at ({x[i]:g}, {y[j]:g})")
                difference = 100 * (value / was - 1) if relative else value - was
                if worst is None or abs(difference) > abs(worst["difference"]):
                    worst = {"table": name, "difference": difference, "unit": "%" if relative else "ps",
                             "index_1": x[i], "index_2": y[j], "reference": was, "value": value}
        rows.append(worst)
    return rows


def worst_by_kind(rows):
    """The largest delay, slew and constraint difference of a unit's rows."""
    kinds = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
    worst = {}
    for row in rows:
        kind = next((k for k, names in kinds.items() if row["table"] in names), "constraint")
        if kind not in worst or abs(row["difference"]) > abs(worst[kind]["difference"]):
            worst[kind] = row
    return worst
