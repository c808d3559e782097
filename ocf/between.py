"""Setup and hold between grid points: direct bisection against the written table read bilinearly"""

import dataclasses
import math
import statistics
import sys

from ocf import constraints, generated, liberty

BOUND_FRACTION = 0.05
BOUND_PS = 2.0
COLUMNS = ("cell", "corner", "table", "data_slew_ps", "clock_slew_ps", "table_ps", "direct_ps", "error_ps",
           "bound_ps", "within", "status", "reason")


class BetweenError(Exception):
    pass


def check_slews(index):
    """The slews of one axis where the check bisects: the geometric middle of the index's middle interval and of
    its last interval, to 0.1 ps."""
    index = sorted(float(value) for value in index)
    if len(index) < 3 or len(set(index)) != len(index) or index[0] <= 0:
        raise BetweenError(f"index {index} has fewer than three distinct positive slews")
    middle = (len(index) - 2) // 2
    return tuple(round(math.sqrt(index[k] * index[k + 1]), 1) for k in (middle, len(index) - 2))


def bound_ps(direct_ps):
    """The bound of one point: 5% of the direct value or 2 ps, whichever is larger."""
    return max(BOUND_FRACTION * abs(direct_ps), BOUND_PS)


def judge(table_ps, direct_ps):
    """Error of the table against the direct bisection, its bound, and whether it lies within."""
    error = table_ps - direct_ps
    bound = bound_ps(direct_ps)
    return error, bound, abs(error) <= bound


def decks(cell, corner, netlist, thresholds, labels=None, index=constraints.SLEWS_PS):
    """One row job per table and check slew of the clock, at the check slews of the data: the same bisection as
    the table's own rows, between its grid points; labels limits the tables."""
    data_slews = check_slews(index)
    out = []
    for table in constraints.tables(cell):
        if labels is not None and table.label(cell) not in labels:
            continue
        for clock_slew in check_slews(index):
            deck = constraints.row_deck(cell, corner, netlist, thresholds, table, clock_slew, data_slews)
            out.append(dataclasses.replace(deck, name=deck.name.replace("/constraint/", "/between/", 1)))
    return out


def label_of(cell, deck_name):
    """The table label of a check row job, from its name."""
    part = deck_name.split("/")[3].rsplit("_clock", 1)[0]
    for table in constraints.tables(cell):
        if table.deck_label(cell) == part:
            return table.label(cell)
    raise BetweenError(f"{deck_name}: no setup or hold table of {cell.name} has this row")


def rows(cell, corner, tables, results):
    """One row per check point of every table written; a row job that failed gives rows without a direct value.
    tables holds the written tables by label, each with its values and both indexes."""
    out = []
    for result in results:
        label = label_of(cell, result.name)
        if label not in tables:
            # a table left out for its own reason is listed with that reason; there is nothing to read
            continue
        found = tables[label]
        if result.error:
            # every point of a failed row job is a point not found
            reason = result.error.strip().splitlines()[0] if result.error.strip() else "the job failed"
            clock_slew = float(result.name.rsplit("_clock", 1)[1])
            points = [{"data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "status": "error", "value_ps": None,
                       "reason": reason} for data_slew in check_slews(found["data_slews"])]
        else:
            points = result.values["points"]
        for point in points:
            row = {"cell": cell.name, "corner": corner.name, "table": label,
                   "data_slew_ps": point["data_slew_ps"], "clock_slew_ps": point["clock_slew_ps"],
                   "table_ps": None, "direct_ps": point["value_ps"], "error_ps": None, "bound_ps": None,
                   "within": None, "status": point["status"], "reason": point["reason"]}
            row["table_ps"] = liberty.interpolate(found["data_slews"], found["clock_slews"], found["values"],
                                                  point["data_slew_ps"], point["clock_slew_ps"])
            if point["status"] == "found" and point["value_ps"] is not None:
                row["error_ps"], row["bound_ps"], row["within"] = judge(row["table_ps"], point["value_ps"])
            out.append(row)
    return out


def _at(row):
    return f"data slew {row['data_slew_ps']:g} ps, clock slew {row['clock_slew_ps']:g} ps"


def points_per_table(table):
    """The check points of one written table, data slews by clock slews."""
    return len(check_slews(table["data_slews"])) * len(check_slews(table["clock_slews"]))


def misses(found_rows, tables):
    """The reason of every table with a point outside the bound or not found, by label: its worst point. Every
    written table of tables, by label with its indexes, must have all its check points in the rows."""
    out = {}
    for label, found in tables.items():
        count = sum(1 for row in found_rows if row["table"] == label)
        expected = points_per_table(found)
        if count != expected:
            out[label] = f"between grid points: {count} of its {expected} check points were run"
    for label in dict.fromkeys(row["table"] for row in found_rows):
        if label in out:
            continue
        mine = [row for row in found_rows if row["table"] == label]
        lost = [row for row in mine if row["within"] is None]
        if lost:
            row = lost[0]
            out[label] = f"between grid points: not found at {_at(row)} ({row['status']}, {row['reason']})"
            continue
        worst = worst_row(mine)
        if worst is not None and not worst["within"]:
            out[label] = (f"between grid points: the table reads {worst['table_ps']:.2f} ps at {_at(worst)}, "
                          f"bisection {worst['direct_ps']:.2f} ps, error {worst['error_ps']:+.2f} ps, bound "
                          f"{worst['bound_ps']:.2f} ps")
    return out


def worst_row(found_rows):
    """The judged row farthest outside its bound, or nearest to it; ties go to the larger error."""
    judged = [row for row in found_rows if row["error_ps"] is not None]
    return max(judged, key=lambda row: (abs(row["error_ps"]) / row["bound_ps"], abs(row["error_ps"])), default=None)


def summary(found_rows):
    """Per corner: points, the worst row, the median size of the errors, the points outside and those not found."""
    figures = {}
    for corner in sorted({row["corner"] for row in found_rows}):
        mine = [row for row in found_rows if row["corner"] == corner]
        judged = [row for row in mine if row["error_ps"] is not None]
        figures[corner] = {
            "points": len(mine), "worst": worst_row(mine),
            "median_ps": statistics.median(abs(row["error_ps"]) for row in judged) if judged else None,
            "outside": sum(1 for row in judged if not row["within"]),
            "not found": len(mine) - len(judged)}
    return figures


def _text(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def write_rows(path, found_rows, generator):
    return generated.write(path, COLUMNS, [{key: _text(row[key]) for key in COLUMNS} for row in found_rows],
                           generator, BetweenError)


def read_rows(path):
    """The rows of a written check with their numbers; a missing or unreadable file or field is an error."""
    out = []
    for number, row in generated.read(path, COLUMNS, "between-point check", BetweenError):
        try:
            parsed = {**row, **{key: float(row[key]) if row[key] else None
                                for key in ("data_slew_ps", "clock_slew_ps", "table_ps", "direct_ps", "error_ps",
                                            "bound_ps")}}
        except ValueError as err:
            raise BetweenError(f"{path} line {number}: {err}") from None
        if row["within"] not in ("yes", "no", ""):
            raise BetweenError(f"{path} line {number}: within is '{row['within']}', not yes, no or empty")
        parsed["within"] = {"yes": True, "no": False, "": None}[row["within"]]
        out.append(parsed)
    return out


def replace_cell_rows(path, cell_name, found_rows, generator):
    """The committed check rows of a corner with one cell's rows replaced."""
    return generated.replace_cell_rows(path, cell_name, found_rows, read_rows,
                                       lambda p, r: write_rows(p, r, generator), BetweenError)


def report(figures, out=sys.stdout):
    print("| corner | points | worst error (bound) | at | median of the errors' size | outside | not found |",
          file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for corner, f in figures.items():
        worst = f["worst"]
        if worst is None:
            text, at = "none", ""
        else:
            text = f"{worst['error_ps']:+.2f} ps ({worst['bound_ps']:.2f} ps)"
            at = (f"{worst['cell']} {worst['table']} at ({worst['data_slew_ps']:g}, {worst['clock_slew_ps']:g}), "
                  f"{worst['table_ps']:.2f} ps against {worst['direct_ps']:.2f} ps")
        median = "none" if f["median_ps"] is None else f"{f['median_ps']:.2f} ps"
        print(f"| {corner} | {f['points']} | {text} | {at} | {median} | {f['outside']} | {f['not found']} |",
              file=out)
