"""Corner specs and the cell list"""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ocf import kit
from ocf.kit import PROCESS_CARDS

REFERENCE_SPEC = Path(__file__).resolve().parent.parent / "corners" / "reference.toml"
TEMP_RANGE_C = (-40.0, 125.0)
SAME_VDD_V = 0.001
SAME_TEMP_C = 0.5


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
class Shipped:
    process: str
    vdd: float
    temp: float
    path: Path


KINDS = ("flip-flop", "latch", "clock-gate")


@dataclass(frozen=True)
class Constrained:
    """An input with setup and hold to the clock, and the other inputs held while it is measured.

    sdf_cond names the condition of the entry's when in the cell's Verilog model, as the kit's own library
    pairs them; the entry is the same entry without it."""
    pin: str
    held: tuple = ()
    sdf_cond: str = field(default="", compare=False)


def same_condition(first, second, pins):
    """Whether two logic expressions (empty for always) take the same value at every level of the pins."""
    if not first or not second:
        return not first and not second
    for state in range(2 ** len(pins)):
        levels = {pin: (state >> k) & 1 for k, pin in enumerate(pins)}
        if logic_value(first, levels) != logic_value(second, levels):
            return False
    return True


def logic_value(expression, levels):
    """The value, 0 or 1, of a Liberty logic expression (! ' & * | + ^, parentheses, 0 and 1) at the pin levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", expression)
    place = 0

    def peek():
        return tokens[place] if place < len(tokens) else None

    def take():
        nonlocal place
        place += 1
        return tokens[place - 1]

    def factor():
        token = take() if peek() is not None else None
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise SpecError(f"expression '{expression}': no closing parenthesis")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            if token not in levels:
                raise SpecError(f"expression '{expression}': pin {token} has no level")
            value = levels[token]
        else:
            raise SpecError(f"expression '{expression}': unexpected {token or 'end'}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    # Liberty binds ! and ' first, then ^, then & (or two terms side by side), then |
    def exclusive():
        value = factor()
        while peek() == "^":
            take()
            value ^= factor()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if place != len(tokens):
        raise SpecError(f"expression '{expression}': unexpected {tokens[place]}")
    return result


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
    constrained: tuple = ()
    next_state: str = ""
    # (node, latch) pairs: the schematic's storage nodes, each with the latch that holds it
    storage: tuple = ()
    # (corner, ngspice options) pairs: options that every deck of the cell at that corner sets
    options: tuple = ()

    def deck_options(self, corner_name):
        """The ngspice options of every deck of the cell at a corner, or an empty string."""
        return dict(self.options).get(corner_name, "")

    @property
    def constrained_pins(self):
        """Every input with setup and hold, the data pin alone unless the list names others."""
        return self.constrained or (Constrained(self.data),)

    @property
    def inputs(self):
        return (self.clock,) + tuple(dict.fromkeys(entry.pin for entry in self.constrained_pins))

    @property
    def constraint_edge(self):
        """The clock edge that setup and hold refer to: a latch's closing edge, else the active edge."""
        if self.kind != "latch":
            return self.active_edge
        return "fall" if self.active_edge == "rise" else "rise"

    def held(self, pin):
        """The other inputs held, by pin, while pin is measured (its first entry, where it has several)."""
        for entry in self.constrained_pins:
            if entry.pin == pin:
                return dict(entry.held)
        return dict(self.constrained_pins[0].held)

    @property
    def state_function(self):
        """The stored state as a Liberty expression: next_state, a clock gate's any enable, else the data pin."""
        if self.next_state:
            return self.next_state
        if self.kind == "clock-gate":
            return " | ".join(self.inputs[1:])
        return self.data

    def stored(self, entry, level):
        """The state that the cell stores with entry's pin at level and its held inputs at theirs."""
        return logic_value(self.state_function, {**{pin: 0 for pin in self.inputs[1:]}, **dict(entry.held),
                                                 entry.pin: level})

    def when(self, entry):
        """The condition of entry's setup and hold groups, None for a cell with one constrained entry.

        Every held input enters it, so a table claims only the side state it was measured at: a held input
        that the logic leaves free still loads the cell's stacks (SDFHx1's SI needs 2 ps more setup with D
        high than with D low)."""
        if len(self.constrained_pins) < 2:
            return None
        return " & ".join(pin if level else f"!{pin}" for pin, level in sorted(entry.held)) or None

    @property
    def storage_nodes(self):
        return tuple(node for node, _ in self.storage)

    def holding_clock(self, node):
        """The clock level, 0 or 1, at which the latch of a storage node holds its state."""
        latches = dict(self.storage)
        if node not in latches:
            raise SpecError(f"{self.name} has no storage node {node}")
        active = int(self.active_edge == "rise")
        # a master and the clock gate's latch hold after the active edge, a slave and a latch cell before it
        if latches[node] == "master" or (latches[node] == "latch" and self.kind == "clock-gate"):
            return active
        return 1 - active

    def pin_label(self, entry):
        """The name of entry in table labels: its pin, with its held levels where the pin has several entries."""
        if sum(other.pin == entry.pin for other in self.constrained_pins) < 2:
            return entry.pin
        return "_".join([entry.pin] + [f"{pin}{level}" for pin, level in entry.held])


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
        if not isinstance(table, dict):
            raise SpecError(f"{path}: corner {index + 1} is not a table")
        unknown = sorted(set(table) - set(CORNER_KEYS))
        for key in CORNER_KEYS[:4]:
            if key not in table:
                # a misspelt key is named beside the missing one
                beside = f" (the table has '{unknown[0]}')" if unknown else ""
                raise SpecError(f"{path}: corner {index + 1}, key '{key}' is missing{beside}")
        if unknown:
            raise SpecError(f"{path}: corner {index + 1}, unknown key '{unknown[0]}', not one of "
                            f"{', '.join(CORNER_KEYS)}")
        if not isinstance(table["name"], str) or not re.fullmatch(r"[A-Za-z0-9_]+", table["name"]):
            raise SpecError(f"{path}: corner {index + 1}, key 'name' must be a string of letters, digits and _")
        if not isinstance(table["process"], str) or table["process"] not in PROCESS_CARDS:
            raise SpecError(f"{path}: corner {index + 1}, key 'process' is '{table['process']}', not tt, ff or ss")
        reference = table.get("reference", False)
        if not isinstance(reference, bool):
            raise SpecError(f"{path}: corner {index + 1}, key 'reference' must be true or false")
        if reference and Path(path).resolve() != Path(REFERENCE_SPEC).resolve():
            raise SpecError(f"{path}: corner {index + 1}, key 'reference' is allowed only in {REFERENCE_SPEC}")
        vdd = _number(path, index, table, "vdd")
        if vdd <= 0:
            raise SpecError(f"{path}: corner {index + 1}, key 'vdd' must be positive")
        corner = Corner(table["name"], table["process"], vdd, _number(path, index, table, "temp"), reference)
        expected = corner_name(corner.process, corner.vdd, corner.temp)
        if corner.name != expected:
            raise SpecError(f"{path}: corner {index + 1}, key 'name' is '{corner.name}', but its process, vdd and "
                            f"temp make it '{expected}' (<process>_<volts>v_<temp>c)")
        if any(c.name == corner.name for c in corners):
            raise SpecError(f"{path}: corner {index + 1}, key 'name' repeats '{corner.name}'")
        corners.append(corner)
    return corners


CORNER_KEYS = ("name", "process", "vdd", "temp", "reference")


def choose(found, names, where, kind):
    """The cells or corners of found named in names (all where names is empty); a name that where does not list
    names where and the names it does list."""
    unknown = sorted(set(names or ()) - {item.name for item in found})
    if unknown:
        raise SpecError(f"{where} list{'s' if kind == 'cell' else ''} no {kind} {', '.join(unknown)}; "
                        f"{'its' if kind == 'cell' else 'their'} {kind}s are {', '.join(item.name for item in found)}")
    return [item for item in found if not names or item.name in names]


def corner_name(process, vdd, temp):
    """A corner's name from its process, supply and temperature: tt_0p70v_25c, ss_0p63v_m40c."""
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{volts}v_{degrees}c"


def read_corner_files(paths):
    """Corners of several spec files, a name repeated across files being an error too."""
    corners = []
    seen = {}
    for path in paths:
        for corner in read_corners(path):
            if corner.name in seen:
                raise SpecError(f"{path}: key 'name' repeats '{corner.name}' of {seen[corner.name]}")
            seen[corner.name] = path
            corners.append(corner)
    return corners


def extrapolated(corner):
    """Whether the corner's temperature lies outside the model cards' range."""
    low, high = TEMP_RANGE_C
    return not low <= corner.temp <= high


def _header_number(path, head, name):
    match = re.search(rf"^\s*{name}\s*:\s*([^;\s]+)\s*;", head, re.M)
    if not match:
        raise SpecError(f"{path}: shipped library has no {name} in its header")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SpecError(f"{path}: shipped library's {name} '{match.group(1)}' is not a number") from None
    if not math.isfinite(value):
        raise SpecError(f"{path}: shipped library's {name} is not finite")
    return value


def _process_of(path, head):
    # the kit's names carry the process (asap7sc7p5t_SEQ_RVT_TT_nldm_...); the
    # platform's RAM models do not, and their operating conditions name it instead
    tokens = {t.lower() for t in re.split(r"[_.]", path.name)} & set(PROCESS_CARDS)
    if len(tokens) == 1:
        return tokens.pop()
    if len(tokens) > 1:
        raise SpecError(f"{path}: shipped library's name gives more than one process")
    match = re.search(r"^\s*default_operating_conditions\s*:\s*\"?([A-Za-z]+)_", head, re.M)
    if match and match.group(1).lower() in PROCESS_CARDS:
        return match.group(1).lower()
    raise SpecError(f"{path}: shipped library's process is named neither in the file name nor in "
                    "default_operating_conditions")


def shipped_corners(lib_dir=None):
    """Process, supply and temperature of every Liberty file the kit ships."""
    folder = Path(lib_dir) if lib_dir else kit.flow_home() / "platforms" / "asap7" / "lib"
    if not folder.is_dir():
        raise SpecError(f"{folder}: folder of shipped libraries not found")
    paths = sorted(p for p in folder.rglob("*") if p.name.endswith((".lib", ".lib.gz")))
    if not paths:
        raise SpecError(f"{folder}: no shipped Liberty files")
    shipped = []
    for path in paths:
        if not path.is_file():
            raise SpecError(f"{path}: shipped library is missing (not a readable file)")
        try:
            head = kit.liberty_head(path)
        except kit.KitError as err:
            raise SpecError(f"shipped library {err}") from None
        if not re.search(r"^\s*library\s*\(", head, re.M):
            raise SpecError(f"{path}: shipped library has no library group")
        shipped.append(Shipped(_process_of(path, head), _header_number(path, head, "nom_voltage"),
                               _header_number(path, head, "nom_temperature"), path))
    return shipped


def same_corner(corner, shipped):
    return (corner.process == shipped.process and abs(corner.vdd - shipped.vdd) < SAME_VDD_V
            and abs(corner.temp - shipped.temp) < SAME_TEMP_C)


def check_shipped(corners, shipped, spec_paths):
    """Refuse a corner the kit ships unless it is a reference, and a reference it does not ship."""
    where = ", ".join(str(p) for p in spec_paths)
    for corner in corners:
        matches = [s for s in shipped if same_corner(corner, s)]
        if matches and not corner.reference:
            others = f" and {len(matches) - 1} other files" if len(matches) > 1 else ""
            raise SpecError(f"{where}: corner '{corner.name}' ({corner.process}, {corner.vdd:g} V, "
                            f"{corner.temp:g} C) is shipped by the kit in {matches[0].path}{others}; "
                            "only a reference corner may repeat it")
        if corner.reference and not matches:
            raise SpecError(f"{where}: corner '{corner.name}' has key 'reference' set, but the kit ships "
                            f"no {corner.process} library at {corner.vdd:g} V and {corner.temp:g} C")


def read_cells(path):
    data = _load(path)
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[cell]] table")
    cells = []
    for index, table in enumerate(tables):
        try:
            cell = Cell(**{**table, "constrained": _constrained(path, index, table.get("constrained", [])),
                           "storage": _storage(path, index, table), "options": _options(path, index, table)})
        except TypeError as err:
            raise SpecError(f"{path}: cell {index + 1}: {err}") from None
        if cell.kind not in KINDS:
            raise SpecError(f"{path}: cell {index + 1}, key 'kind' must be one of {', '.join(KINDS)}")
        if cell.active_edge not in ("rise", "fall"):
            raise SpecError(f"{path}: cell {index + 1}, key 'active_edge' must be rise or fall")
        if cell.drive not in (1, 2):
            raise SpecError(f"{path}: cell {index + 1}, key 'drive' must be 1 or 2")
        pins = [cell.clock] + [entry.pin for entry in cell.constrained_pins]
        if cell.data not in pins[1:]:
            raise SpecError(f"{path}: cell {index + 1}, key 'constrained' leaves out the data pin {cell.data}")
        inputs = [cell.clock] + list(dict.fromkeys(pins[1:]))
        if len(set(cell.constrained_pins)) != len(cell.constrained_pins) or cell.clock in pins[1:] \
                or cell.output in pins:
            raise SpecError(f"{path}: cell {index + 1}: a pin is named twice among clock, constrained pins and output")
        for entry in cell.constrained_pins:
            if set(dict(entry.held)) - set(inputs) or entry.pin in dict(entry.held) or cell.clock in dict(entry.held):
                raise SpecError(f"{path}: cell {index + 1}, pin {entry.pin}: 'held' may name only the other "
                                "constrained pins")
        if not isinstance(cell.next_state, str):
            raise SpecError(f"{path}: cell {index + 1}, key 'next_state' must be a string")
        if cell.next_state and cell.kind != "flip-flop":
            raise SpecError(f"{path}: cell {index + 1}, key 'next_state' is for a flip-flop only")
        key = "next_state" if cell.next_state else "constrained"
        try:
            for entry in cell.constrained_pins:
                if cell.stored(entry, 0) == cell.stored(entry, 1):
                    raise SpecError(f"pin {entry.pin} does not change the stored state {cell.state_function} with "
                                    f"{dict(entry.held) or 'nothing'} held")
        except SpecError as err:
            raise SpecError(f"{path}: cell {index + 1}, key '{key}': {err}") from None
        entries = cell.constrained_pins
        for first, entry in enumerate(entries):
            for other in entries[first + 1:]:
                if other.pin == entry.pin and same_condition(cell.when(entry) or "", cell.when(other) or "",
                                                             cell.inputs[1:]):
                    raise SpecError(f"{path}: cell {index + 1}, pin {entry.pin}: two entries share the condition "
                                    f"'{cell.when(entry)}', so their tables could not be told apart")
        named = {}
        for entry in entries:
            if not entry.sdf_cond:
                continue
            if cell.when(entry) is None:
                raise SpecError(f"{path}: cell {index + 1}, pin {entry.pin}: 'sdf_cond' names the condition of a "
                                "when, and a cell with one constrained entry writes none")
            if named.setdefault(entry.sdf_cond, cell.when(entry)) != cell.when(entry):
                raise SpecError(f"{path}: cell {index + 1}, pin {entry.pin}: 'sdf_cond' {entry.sdf_cond} names both "
                                f"'{named[entry.sdf_cond]}' and '{cell.when(entry)}'")
        cells.append(cell)
    return cells


LATCHES = {"flip-flop": ("master", "slave"), "latch": ("latch",), "clock-gate": ("latch",)}
OPTION = re.compile(r"[a-z]+=[0-9.eE+-]+")


def _options(path, index, table):
    """The cell's ngspice options by corner name, each a list of name=number settings."""
    options = table.get("options", {})
    if not isinstance(options, dict):
        raise SpecError(f"{path}: cell {index + 1}, key 'options' must be a table of corner names")
    for corner, text in options.items():
        if not isinstance(text, str) or not text.split() or not all(OPTION.fullmatch(item) and _is_number(
                item.split("=", 1)[1]) for item in text.split()):
            raise SpecError(f"{path}: cell {index + 1}, key 'options', corner {corner}: {text!r} is not a list of "
                            "name=number ngspice options")
    return tuple(sorted(options.items()))


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def check_options(cells, corners):
    """Refuse a cell option for a corner that the corner specs do not hold, which would drop the option silently."""
    names = sorted(corner.name for corner in corners)
    for cell in cells:
        for corner, _ in cell.options:
            if corner not in names:
                raise SpecError(f"cell {cell.name}: key 'options' names corner {corner}, which no corner spec holds "
                                f"({', '.join(names)})")


def _storage(path, index, table):
    """The storage nodes of a cell and the latch of each, checked against the cell's kind."""
    storage = table.get("storage", {})
    if table.get("kind") not in LATCHES:
        raise SpecError(f"{path}: cell {index + 1}, key 'kind' must be one of {', '.join(KINDS)}")
    latches = LATCHES[table["kind"]]
    if not isinstance(storage, dict) or not storage:
        raise SpecError(f"{path}: cell {index + 1}, key 'storage' must map each storage node to its latch")
    for node, latch in storage.items():
        if latch not in latches:
            raise SpecError(f"{path}: cell {index + 1}, key 'storage': node {node} has latch {latch!r}, "
                            f"not one of {', '.join(latches) or 'the latches of a known kind'}")
    return tuple(storage.items())


def _constrained(path, index, entries):
    """The constrained pins of a cell, each with the levels of the inputs held while it is measured."""
    if not isinstance(entries, list):
        raise SpecError(f"{path}: cell {index + 1}, key 'constrained' must be a list of tables")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) - {"pin", "held", "sdf_cond"} or \
                not isinstance(entry.get("pin"), str):
            raise SpecError(f"{path}: cell {index + 1}, key 'constrained' takes tables of pin, held and sdf_cond")
        held = entry.get("held", {})
        if not isinstance(held, dict) or any(type(level) is not int or level not in (0, 1)
                                             for level in held.values()):
            raise SpecError(f"{path}: cell {index + 1}, pin {entry['pin']}: 'held' maps pins to 0 or 1")
        sdf_cond = entry.get("sdf_cond", "")
        if not isinstance(sdf_cond, str) or (sdf_cond and not SDF_COND.fullmatch(sdf_cond)):
            raise SpecError(f"{path}: cell {index + 1}, pin {entry['pin']}: 'sdf_cond' must be an SDF condition, "
                            f"a name or an expression of pins with ~ ! & | and brackets, not {sdf_cond!r}")
        found.append(Constrained(entry["pin"], tuple(sorted(held.items())), sdf_cond))
    return tuple(found)


# an SDF condition: a name of the cell's Verilog model or an expression of its pins
SDF_COND = re.compile(r"[A-Za-z0-9_ ~!&|()]*[A-Za-z0-9_][A-Za-z0-9_ ~!&|()]*")
POLARITIES = ("101", "010")
STRIKE_KEYS = ("tau_rise_ps", "tau_fall_ps", "peak_ua")


@dataclass(frozen=True)
class Strike:
    """One storage node struck with one polarity, and the pulse constants of its critical-charge grid.

    held gives the levels of inputs tied to their rails while the cell holds its state; every other input
    follows the data input. A cell with more than one input must give it, and a cell with one has none.
    origin names the spec file and table, for messages."""
    cell: str
    node: str
    polarity: str
    tau_rise_ps: float
    tau_fall_ps: tuple
    peak_ua: float
    held: tuple = ()
    origin: str = field(default="", compare=False)

    @property
    def label(self):
        """The name of the strike's group and jobs: node and polarity, with the held levels where it gives them."""
        return strike_label(self.node, self.polarity, self.held)

    @property
    def when(self):
        """The held levels as a Liberty condition, empty where the strike gives none."""
        return held_condition(self.held)


def strike_label(node, polarity, held=()):
    return "_".join([str(node), str(polarity)] + [f"{pin}{level}" for pin, level in held])


def qcrit_key(cell_name, corner_name, node, polarity, held=()):
    """The misses key of a critical-charge group, with a last part for the held levels where it has them."""
    key = f"qcrit:{cell_name}/{corner_name}/{node}/{polarity}"
    return key + "/" + "_".join(f"{pin}{level}" for pin, level in held) if held else key


def held_condition(held):
    return " & ".join(pin if level else f"!{pin}" for pin, level in held)


def read_condition(text):
    """The held levels of a condition written by held_condition: pins joined by &, each perhaps negated."""
    held = []
    for term in (text.split("&") if text.strip() else []):
        match = re.fullmatch(r"\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*", term)
        if not match:
            raise SpecError(f"condition '{text}' is not pins joined by &, each perhaps negated")
        held.append((match.group(2), 0 if match.group(1) else 1))
    if len({pin for pin, _ in held}) != len(held):
        raise SpecError(f"condition '{text}' names a pin twice")
    return tuple(sorted(held))


@dataclass(frozen=True)
class StrikeSpec:
    path: str
    strikes: tuple
    unseen_tau_fall_ps: tuple

    def of(self, cell_name):
        return tuple(strike for strike in self.strikes if strike.cell == cell_name)


def _positive(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{path}: {where}, key '{key}' must be a positive number, not {value!r}")
    return float(value)


def _constants(path, where, key, values):
    if not isinstance(values, list) or len(values) < 2:
        raise SpecError(f"{path}: {where}, key '{key}' must list at least two fall constants")
    found = tuple(_positive(path, where, key, value) for value in values)
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise SpecError(f"{path}: {where}, key '{key}' must rise strictly")
    return found


def read_strikes(path, cells):
    """The strike spec: defaults, then one [[strike]] per cell, node and polarity, checked against the cells."""
    data = _load(path)
    unknown = set(data) - {"defaults", "strike"}
    if unknown:
        raise SpecError(f"{path}: unknown key '{sorted(unknown)[0]}'")
    defaults = data.get("defaults")
    if not isinstance(defaults, dict) or set(defaults) != set(STRIKE_KEYS) | {"unseen_tau_fall_ps"}:
        raise SpecError(f"{path}: [defaults] must give exactly {', '.join(STRIKE_KEYS)} and unseen_tau_fall_ps")
    grid = _constants(path, "defaults", "tau_fall_ps", defaults["tau_fall_ps"])
    unseen = _constants(path, "defaults", "unseen_tau_fall_ps", defaults["unseen_tau_fall_ps"])
    by_name = {cell.name: cell for cell in cells}
    entries = data.get("strike")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[strike]] table")

    strikes = []
    for index, entry in enumerate(entries):
        where = f"strike {index + 1}"
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: {where} is not a table")
        extra = set(entry) - {"cell", "node", "polarity", "held"} - set(STRIKE_KEYS)
        if extra:
            raise SpecError(f"{path}: {where}, unknown key '{sorted(extra)[0]}'")
        for key in ("cell", "node", "polarity"):
            if not isinstance(entry.get(key), str):
                raise SpecError(f"{path}: {where}, key '{key}' is missing or not a string")
        cell = by_name.get(entry["cell"])
        if cell is None:
            raise SpecError(f"{path}: {where}, key 'cell': {entry['cell']} is not in the cell list")
        if entry["node"] not in cell.storage_nodes:
            raise SpecError(f"{path}: {where}, key 'node': {entry['node']} is not a storage node of {cell.name} "
                            f"({', '.join(cell.storage_nodes)})")
        if entry["polarity"] not in POLARITIES:
            raise SpecError(f"{path}: {where}, key 'polarity': {entry['polarity']!r} is neither 101 nor 010")
        rise = _positive(path, where, "tau_rise_ps", entry.get("tau_rise_ps", defaults["tau_rise_ps"]))
        falls = _constants(path, where, "tau_fall_ps", entry.get("tau_fall_ps", list(grid)))
        if falls[0] <= rise:
            raise SpecError(f"{path}: {where}, key 'tau_fall_ps': {falls[0]:g} ps is not above tau_rise_ps")
        outside = [tf for tf in unseen if not falls[0] < tf < falls[-1] or tf in falls]
        if outside:
            raise SpecError(f"{path}: {where}, key 'tau_fall_ps': unseen fall constant {outside[0]:g} ps "
                            "must lie between grid points")
        if not unseen[-1] > falls[-2]:
            raise SpecError(f"{path}: {where}, key 'tau_fall_ps': no unseen fall constant in the last interval")
        strike = Strike(cell.name, entry["node"], entry["polarity"], rise, falls,
                        _positive(path, where, "peak_ua", entry.get("peak_ua", defaults["peak_ua"])),
                        _strike_held(path, where, cell, entry.get("held", {})), f"{path}, {where}")
        if any((s.cell, s.label) == (strike.cell, strike.label) for s in strikes):
            raise SpecError(f"{path}: {where} repeats {strike.cell} {strike.node} {strike.polarity}"
                            + (f" with {strike.when}" if strike.held else ""))
        strikes.append(strike)
    return StrikeSpec(str(path), tuple(strikes), unseen)


def _strike_held(path, where, cell, held):
    """The levels of the inputs that a strike's held state ties to their rails; the others follow the data
    input, so at each stored value they must store it, and exactly one of them must set the state. A cell with
    more than one input must name them, so that every group says which inputs were tied."""
    if not isinstance(held, dict) or any(type(level) is not int or level not in (0, 1) for level in held.values()):
        raise SpecError(f"{path}: {where}, key 'held' maps input pins to 0 or 1")
    inputs = cell.inputs[1:]
    if not held:
        if len(inputs) > 1:
            raise SpecError(f"{path}: {where}, key 'held' is missing: {cell.name} has the inputs "
                            f"{', '.join(inputs)}, so a strike names those held at their rails")
        return ()
    if set(held) - set(inputs):
        raise SpecError(f"{path}: {where}, key 'held': {sorted(set(held) - set(inputs))[0]} is not a constrained "
                        f"input of {cell.name} ({', '.join(inputs)})")
    free = [pin for pin in inputs if pin not in held]
    condition = held_condition(tuple(sorted(held.items())))
    for value in (0, 1):
        if not free or logic_value(cell.state_function, {**held, **{pin: value for pin in free}}) != value:
            raise SpecError(f"{path}: {where}, key 'held': with {condition}, "
                            f"{', '.join(free) or 'no input'} at {value} does not store {value} "
                            f"in {cell.state_function}")

    # an input that follows the data input and also selects which input is stored would change the path mid-run
    setting = [pin for pin in free if any(
        logic_value(cell.state_function, {**held, **levels, pin: 0})
        != logic_value(cell.state_function, {**held, **levels, pin: 1})
        for levels in _levels([other for other in free if other != pin]))]
    if len(setting) != 1:
        raise SpecError(f"{path}: {where}, key 'held': with {condition}, the state follows "
                        f"{', '.join(setting) or 'no input'} in {cell.state_function}, not one input alone")
    return tuple(sorted(held.items()))


def _levels(pins):
    """Every assignment of logic levels to the pins."""
    return [{pin: (state >> k) & 1 for k, pin in enumerate(pins)} for state in range(2 ** len(pins))]
