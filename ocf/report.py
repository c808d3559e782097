"""Figures from signoff's report"""

import json
from pathlib import Path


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
