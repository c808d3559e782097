"""Misses list"""

import json
import re
from pathlib import Path

KEY = re.compile(r"^(ocf:[a-z]+(:\S+)?|(arc|qcrit|cell|spec):\S+)$")


class MissesError(Exception):
    pass


def read_pending(path):
    """Rows of the pending list as (key, reason) pairs, comments and blank lines kept apart."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise MissesError(f"{path}:{number}: row '{line.strip()}' has no reason")
        if not KEY.match(parts[0]):
            raise MissesError(f"{path}:{number}: '{parts[0]}' is not a key of the misses list")
        rows.append((parts[0], parts[1].strip()))
    return rows


def unit_summaries(build, corners):
    summaries = []
    for corner in corners:
        folder = Path(build) / "units" / corner
        for path in sorted(folder.glob("*.json")):
            try:
                summary = json.loads(path.read_text())
                summary["cell"], summary["corner"], summary["misses"]
            except (ValueError, KeyError, TypeError) as err:
                raise MissesError(f"{path}: unit summary is unreadable ({err})") from None
            summaries.append(summary)
    if not summaries:
        raise MissesError(f"no unit summaries under {build}/units for {', '.join(corners)}")
    return summaries


def belongs(key, summary):
    """Whether the unit's build writes this key: its arcs, its critical charge, its window profiles, its presence,
    or its cell's absence from the kit."""
    unit = f"{summary['cell']}/{summary['corner']}/"
    return (key.startswith(f"arc:{unit}") or key.startswith(f"qcrit:{unit}") or key.startswith(f"window:{unit}")
            or key == f"ocf:liberty:{unit}present" or key == f"cell:{summary['cell']}")


def compare(summaries, rows):
    """Differences between the units' misses and the pending rows for those units."""
    problems = []
    for summary in summaries:
        built = set(summary["misses"])
        listed = {key for key, _ in rows if belongs(key, summary)}
        for key in sorted(built - listed):
            problems.append(f"{key} missed in the build but has no row in the pending list")
        for key in sorted(listed - built):
            problems.append(f"{key} stands in the pending list but did not miss in the build")
    return problems


def rewrite(path, summaries):
    """Replace the rows of the built units by their misses, keeping every other line."""
    lines = Path(path).read_text().splitlines()
    kept = []
    for line in lines:
        key = line.split(None, 1)[0] if line.strip() and not line.startswith("#") else ""
        if key and any(belongs(key, s) for s in summaries):
            continue
        kept.append(line)
    for summary in summaries:
        for key, reason in sorted(summary["misses"].items()):
            if not KEY.match(key) or "\n" in reason:
                raise MissesError(f"miss {key!r} is not a one-line row of the misses list")
            kept.append(f"{key}  {reason}")
    Path(path).write_text("\n".join(kept) + "\n")
