"""Table differences between two libraries"""

import math

from ocf import liberty


class CompareError(Exception):
    pass


def tables(path, cell):
    """Every delay and slew table of the output and every constraint table, by name.

    The clock arc's tables keep their bare names, and a constrained pin other than the data pin leads its own."""
    pins = liberty.read_pins(path, cell)
    found = {}
    for (related, timing_type, name), group in liberty.arc_tables(path, pins, cell).items():
        label = name if timing_type in ("rising_edge", "falling_edge") else f"{related} {timing_type} {name}"
        found[label] = liberty.read_table(group, f"{path} {label}")
    for entry in cell.constrained_pins:
        lead = "" if entry.pin == cell.data else f"{cell.pin_label(entry)} "
        for (timing_type, name), group in liberty.constraint_tables(path, pins, cell, entry.pin,
                                                                     cell.when(entry)).items():
            found[f"{lead}{timing_type} {name}"] = liberty.read_table(group, f"{path} {lead}{timing_type} {name}")
    return found


def _table_name(label):
    return label.split()[-1]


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
        if not all(math.isfinite(v) for table in (values, values_ref) for row in table for v in row):
            raise CompareError(f"{cell.name} {name}: a value is not finite")
        relative = _table_name(name) in liberty.TABLES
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
        kind = next((k for k, names in kinds.items() if _table_name(row["table"]) in names), "constraint")
        if kind not in worst or abs(row["difference"]) > abs(worst[kind]["difference"]):
            worst[kind] = row
    return worst
