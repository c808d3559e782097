"""Corner specs and the cell list"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ocf.kit import PROCESS_CARDS


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    reference: bool = False


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    active_edge: str
    data: str
    output: str
    output_inverted: bool
    drive: int


def _load(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})") from None


def _number(path, index, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: corner {index + 1}, key '{key}' must be a finite number")
    return float(value)


def read_corners(path):
    data = _load(path)
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[corner]] table")
    corners = []
    for index, table in enumerate(tables):
        for key in ("name", "process", "vdd", "temp"):
            if key not in table:
                raise SpecError(f"{path}: corner {index + 1}, key '{key}' is missing")
        unknown = set(table) - {"name", "process", "vdd", "temp", "reference"}
        if unknown:
            raise SpecError(f"{path}: corner {index + 1}, unknown key '{sorted(unknown)[0]}'")
        if not isinstance(table["name"], str) or not table["name"]:
            raise SpecError(f"{path}: corner {index + 1}, key 'name' must be a string")
        if table["process"] not in PROCESS_CARDS:
            raise SpecError(f"{path}: corner {index + 1}, key 'process' is '{table['process']}', not tt, ff or ss")
        reference = table.get("reference", False)
        if not isinstance(reference, bool):
            raise SpecError(f"{path}: corner {index + 1}, key 'reference' must be true or false")
        vdd = _number(path, index, table, "vdd")
        if vdd <= 0:
            raise SpecError(f"{path}: corner {index + 1}, key 'vdd' must be positive")
        corner = Corner(table["name"], table["process"], vdd, _number(path, index, table, "temp"), reference)
        if any(c.name == corner.name for c in corners):
            raise SpecError(f"{path}: corner {index + 1}, key 'name' repeats '{corner.name}'")
        corners.append(corner)
    return corners


def read_cells(path):
    data = _load(path)
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[cell]] table")
    cells = []
    for index, table in enumerate(tables):
        try:
            cell = Cell(**table)
        except TypeError as err:
            raise SpecError(f"{path}: cell {index + 1}: {err}") from None
        if cell.active_edge not in ("rise", "fall"):
            raise SpecError(f"{path}: cell {index + 1}, key 'active_edge' must be rise or fall")
        if cell.drive not in (1, 2):
            raise SpecError(f"{path}: cell {index + 1}, key 'drive' must be 1 or 2")
        cells.append(cell)
    return cells
