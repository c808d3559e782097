"""Liberty writer"""

import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ocf import kit, specs
from ocf.constraints import SLEWS_PS as CONSTRAINT_SLEWS_PS

HEADER_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
QUOTED = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
QCRIT_GROUP = "ocf_critical_charge"
QCRIT_DEFINES = (
    ("ocf_storage_node", "string"), ("ocf_polarity", "string"), ("ocf_when", "string"), ("ocf_stored_state", "integer"),
    ("ocf_tau_rise_ps", "float"), ("ocf_output_load_ff", "float"), ("ocf_tau_fall_ps", "string"),
    ("ocf_qcrit_fc", "string"), ("ocf_qcrit_rises_with_tau_fall", "boolean"),
)
POLARITIES = ("101", "010")


class LibertyError(Exception):
    pass


def shipped_seq_library(process, lib_dir=None):
    """The shipped SEQ RVT library of the process, compressed or not."""
    folder = Path(lib_dir) if lib_dir else kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    matches = sorted(folder.glob(f"asap7sc7p5t_SEQ_RVT_{process.upper()}_nldm_*.lib*"))
    if len(matches) != 1:
        raise LibertyError(f"expected one SEQ RVT library for process '{process}' in {folder}, found {len(matches)}")
    return matches[0]


def read_head(path):
    """The text of a Liberty file before its first cell or macro group, compressed or not."""
    try:
        return kit.liberty_head(path)
    except kit.KitError as err:
        raise LibertyError(str(err)) from None


def read_header(path):
    """Units, thresholds and slew derate from a library's header, as written there."""
    head = read_head(path)
    if not re.search(r"^\s*library\s*\(", head, re.M):
        raise LibertyError(f"{path}: no library group before the first cell")
    header = {}
    for name in HEADER_ATTRIBUTES:
        match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M)
        if not match:
            raise LibertyError(f"{path}: header attribute {name} is missing")
        header[name] = match.group(1).strip()
    match = re.search(r"^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)\s*;", head, re.M)
    if not match:
        raise LibertyError(f"{path}: header attribute capacitive_load_unit is missing")
    header["capacitive_load_unit"] = (match.group(1), match.group(2))
    if header["time_unit"] != "1ps" or header["capacitive_load_unit"] != ("1", "ff"):
        raise LibertyError(f"{path}: units {header['time_unit']} and {header['capacitive_load_unit']} "
                           "are not the 1ps and 1ff the writer uses")
    for name in HEADER_ATTRIBUTES:
        if name.startswith(("input_", "output_", "slew_")):
            try:
                float(header[name])
            except ValueError:
                raise LibertyError(f"{path}: header attribute {name} is not a number") from None
    return header


def thresholds_from_header(header):
    from ocf.timing import Thresholds
    return Thresholds(
        input_rise=float(header["input_threshold_pct_rise"]),
        input_fall=float(header["input_threshold_pct_fall"]),
        output_rise=float(header["output_threshold_pct_rise"]),
        output_fall=float(header["output_threshold_pct_fall"]),
        slew_lower_rise=float(header["slew_lower_threshold_pct_rise"]),
        slew_upper_rise=float(header["slew_upper_threshold_pct_rise"]),
        slew_lower_fall=float(header["slew_lower_threshold_pct_fall"]),
        slew_upper_fall=float(header["slew_upper_threshold_pct_fall"]),
    )


def _cell_group(path, cell_name):
    """The group of one cell of a Liberty file."""
    try:
        library = parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file is missing") from None
    except Exception as err:
        raise LibertyError(f"{path}: Liberty cannot be parsed ({type(err).__name__})") from None
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
    if len(groups) != 1:
        raise LibertyError(f"{path}: no cell {cell_name}" if not groups else f"{path}: two cells {cell_name}")
    return groups[0]


def read_pins(path, cell):
    """The pin groups of one cell of a Liberty file, by name; the cell's clock, data and output must be there."""
    group = _cell_group(path, cell.name)
    pins = {pin.args[0].strip('"'): pin for pin in group.get_groups("pin")}
    for name in cell.inputs + (cell.output,):
        if name not in pins:
            raise LibertyError(f"{path}: no pin {name}")
    return pins


def read_qcrit(path, cell_name):
    """The critical-charge groups of one cell of a Liberty file, in file order, in the form the writer takes."""
    groups = []
    for group in _cell_group(path, cell_name).get_groups(QCRIT_GROUP):
        where = f"{path}: cell {cell_name} {QCRIT_GROUP} ({', '.join(str(arg) for arg in group.args)})"

        # take each attribute as written
        found = {}
        for name, _ in QCRIT_DEFINES:
            values = group.get_attributes(name)
            if len(values) > 1:
                raise LibertyError(f"{where}: two {name} attributes")
            if values:
                found[name] = str(values[0]).strip('"').strip()
            elif name not in ("ocf_qcrit_rises_with_tau_fall", "ocf_when"):
                raise LibertyError(f"{where}: no {name}")

        # read the numbers
        try:
            stored_state = int(found["ocf_stored_state"])
            tau_rise = _finite(found["ocf_tau_rise_ps"])
            load = _finite(found["ocf_output_load_ff"])
            tau_fall = [_finite(value) for value in found["ocf_tau_fall_ps"].split(",")]
            charges = [_finite(value) for value in found["ocf_qcrit_fc"].split(",")]
        except ValueError as err:
            raise LibertyError(f"{where}: a number cannot be read ({err})") from None
        try:
            held = specs.read_condition(found.get("ocf_when", ""))
        except specs.SpecError as err:
            raise LibertyError(f"{where}: ocf_when: {err}") from None
        if "ocf_when" in found and not held:
            raise LibertyError(f"{where}: ocf_when is empty")
        if len(tau_fall) != len(charges):
            raise LibertyError(f"{where}: {len(tau_fall)} fall constants and {len(charges)} charges")
        rises = found.get("ocf_qcrit_rises_with_tau_fall", "false")
        if rises not in ("true", "false"):
            raise LibertyError(f"{where}: ocf_qcrit_rises_with_tau_fall is {rises}, not true or false")
        groups.append({"node": found["ocf_storage_node"], "polarity": found["ocf_polarity"], "held": held,
                       "stored_state": stored_state, "tau_rise_ps": tau_rise, "output_load_ff": load,
                       "tau_fall_ps": tau_fall, "qcrit_fc": charges, "rises": rises == "true"})
    return groups


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text.strip()} is not finite")
    return value


def output_arcs(path, pins, cell):
    """The output's timing groups by (related pin, timing type); a repeated pair is an error."""
    arcs = {}
    for group in pins[cell.output].get_groups("timing"):
        key = (str(group.get("related_pin")).strip('"'), str(group.get("timing_type") or "combinational"))
        if key in arcs:
            raise LibertyError(f"{path}: two {key[1]} timing groups from {key[0]} to {cell.output}")
        arcs[key] = group
    return arcs


def clock_arc(path, pins, cell):
    """The output's edge-triggered timing group related to the clock, or None where the arc was left out."""
    arcs = [group for (related, kind), group in output_arcs(path, pins, cell).items()
            if related == cell.clock and kind in ("rising_edge", "falling_edge")]
    if len(arcs) > 1:
        raise LibertyError(f"{path}: more than one timing group from {cell.clock} to {cell.output}")
    return arcs[0] if arcs else None


def arc_tables(path, pins, cell):
    """Every delay and slew table of the output, by (related pin, timing type, table name)."""
    found = {}
    for (related, kind), group in output_arcs(path, pins, cell).items():
        for name in TABLES:
            tables = group.get_groups(name)
            if len(tables) > 1:
                raise LibertyError(f"{path}: two {name} tables in the {kind} group from {related}")
            if tables:
                found[(related, kind, name)] = tables[0]
    return found


def grid_value(table, x, y, what):
    """A table's value at one of its grid points."""
    index_1, index_2, values = read_table(table, what)
    return grid_point(index_1, index_2, values, x, y, what)


def grid_point(index_1, index_2, values, x, y, what):
    """The value of a read table at one of its grid points."""
    def position(index, wanted, name):
        for place, value in enumerate(index):
            if math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-12):
                return place
        raise LibertyError(f"{what} {name} has no index entry {wanted:g}")

    return values[position(index_1, x, "index_1")][position(index_2, y, "index_2")]


def _when(group):
    """A timing group's when condition, empty where it has none."""
    when = group.get("when")
    return "" if when is None else str(when).strip('"').strip()


def same_condition(cell, first, second):
    """Whether two when conditions (empty for none) hold at the same levels of the cell's inputs."""
    try:
        return specs.same_condition(first, second, cell.inputs[1:])
    except specs.SpecError as err:
        raise LibertyError(f"{cell.name}: when condition cannot be read ({err})") from None


def constraint_tables(path, pins, cell, pin=None, when=None):
    """Each constraint table group of one constrained pin (the data pin by default) under one when condition
    (none by default), by (timing_type, table name); a condition that no entry of the pin has is an error.

    A pin with one entry also takes its groups without a condition, as an earlier writer left them."""
    pin = pin or cell.data
    allowed = [cell.when(entry) or "" for entry in cell.constrained_pins if entry.pin == pin]
    tables = {}
    for entry in pins[pin].get_groups("timing"):
        if str(entry.get("related_pin")).strip('"') != cell.clock:
            raise LibertyError(f"{path}: pin {pin} has a timing group related to another pin")
        found = _when(entry)
        if len(allowed) == 1 and not found:
            found = allowed[0]
        if not any(same_condition(cell, found, condition) for condition in allowed):
            raise LibertyError(f"{path}: pin {pin} has a timing group when '{found}', which no "
                               "constrained entry of the pin has")
        if not same_condition(cell, found, when or ""):
            continue
        timing_type = str(entry.get("timing_type"))
        for name in ("rise_constraint", "fall_constraint"):
            # a table left out because it missed is simply absent; the parser's get_group asserts on that
            found_tables = entry.get_groups(name)
            if not found_tables:
                continue
            if (timing_type, name) in tables or len(found_tables) > 1:
                raise LibertyError(f"{path}: two {timing_type} {name} tables")
            tables[(timing_type, name)] = found_tables[0]
    return tables


def constraint_values(path, pins, cell, data_slew, clock_slew, pin=None, when=None):
    """Each constraint table of one constrained pin under one when condition at one grid point,
    by (timing_type, table name)."""
    where = f"{path} {pin} " if pin else f"{path} "
    where += f"when {when} " if when else ""
    return {(timing_type, name): grid_value(table, data_slew, clock_slew, f"{where}{timing_type} {name}")
            for (timing_type, name), table in constraint_tables(path, pins, cell, pin, when).items()}


def read_table(table, what):
    """index_1, index_2 and values of a table group, the values checked against both indexes."""
    try:
        index_1 = [float(v) for v in table.get_array("index_1")[0]]
        index_2 = [float(v) for v in table.get_array("index_2")[0]]
        values = [[float(v) for v in row] for row in table.get_array("values")]
    except (TypeError, ValueError, IndexError) as err:
        raise LibertyError(f"{what}: table cannot be read ({err})") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{what}: values are not {len(index_1)}x{len(index_2)}")
    return index_1, index_2, values


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y) inside its index, as an STA tool reads it."""
    def bracket(index, value, name):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{value:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")
        upper = next(i for i in range(1, len(index)) if value <= index[i])
        return upper - 1, (value - index[upper - 1]) / (index[upper] - index[upper - 1])

    i, u = bracket(index_1, x, "index_1")
    j, v = bracket(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def _number(value):
    return f"{value:.6g}"


def _index(values, number=None):
    return ", ".join((number or _number)(v) for v in values)


def _passing_number(value):
    """A constraint rounded up to 0.1 fs, so that the written value never lies below the passing end."""
    return f"{math.ceil(round(value * 1e4, 6)) / 1e4:.10g}"


def library_name(corner, cell=None):
    return f"ocf_{corner.name}" if cell is None else f"ocf_{corner.name}_{cell}"


def operating_conditions_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "P")
    temp = f"{corner.temp:g}".replace("-", "M").replace(".", "P")
    return f"PVT_{volts}V_{temp}C"


def constraint_template(data_points, clock_points):
    return f"constraint_template_{data_points}x{clock_points}"


def header_text(corner, header, generator, cell=None):
    # the constraint template has the size of the constraint index, data slews by clock slews
    size = len(CONSTRAINT_SLEWS_PS)
    lines = [
        f"/* Generated by {generator} (OpenCornerFlops); do not edit. */",
        f"library ({library_name(corner, cell)}) {{",
        "  delay_model : table_lookup;",
    ]
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f'  {name} : "{header[name]}";')
    value, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({value},{unit});")
    for name in HEADER_ATTRIBUTES:
        if name not in QUOTED:
            lines.append(f"  {name} : {header[name]};")
    conditions = operating_conditions_name(corner)
    flag = "true" if specs.extrapolated(corner) else "false"
    lines += [
        "  define (ocf_temperature_extrapolated, library, boolean);",
        f"  ocf_temperature_extrapolated : {flag};",
        f"  define_group ({QCRIT_GROUP}, cell);",
        *(f"  define ({name}, {QCRIT_GROUP}, {kind});" for name, kind in QCRIT_DEFINES),
        "  nom_process : 1;",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  nom_voltage : {_number(corner.vdd)};",
        f"  voltage_map (VDD, {_number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({conditions}) {{",
        "    process : 1;",
        f"    temperature : {_number(corner.temp)};",
        f"    voltage : {_number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {conditions};",
        "  lu_table_template (delay_template_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '    index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "  }",
        f"  lu_table_template ({constraint_template(size, size)}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{_index(range(1, size + 1))}");',
        f'    index_2 ("{_index(range(1, size + 1))}");',
        "  }",
    ]
    return "\n".join(lines) + "\n"


def _table(name, slews, loads, values, template="delay_template_7x7", number=None):
    lines = [f"        {name} ({template}) {{",
             f'          index_1 ("{_index(slews)}");',
             f'          index_2 ("{_index(loads)}");',
             "          values ( \\"]
    rows = [f'            "{_index(row, number)}"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append("          );")
    lines.append("        }")
    return lines


def _capacitance_lines(cap, indent):
    pad = " " * indent
    return [f"{pad}capacitance : {_number(cap['capacitance'])};",
            f"{pad}rise_capacitance : {_number(cap['rise_capacitance'])};",
            f"{pad}fall_capacitance : {_number(cap['fall_capacitance'])};"]


def _constraint_lines(cell, constraints, pin):
    """Setup and hold groups of one constrained pin, one per entry of the pin and timing type, rise before fall;
    each carries its entry's when condition where the cell has several entries."""
    lines = []
    entries = [constrained for constrained in cell.constrained_pins if constrained.pin == pin]
    for entry in constraints.values():
        if entry.get("pin", cell.data) == pin and len(entries) > 1 and \
                tuple(map(tuple, entry.get("held", ()))) not in {constrained.held for constrained in entries}:
            raise LibertyError(f"{cell.name}: a {entry['timing_type']} {entry['group']} table of pin {pin} holds "
                               f"{entry.get('held', 'no levels')}, which no constrained entry of the pin has")
    for constrained in entries:
        by_type = {}
        for entry in constraints.values():
            # a pin with several entries tells its tables apart by the held levels
            if entry.get("pin", cell.data) == pin and (
                    len(entries) == 1 or tuple(map(tuple, entry.get("held", ()))) == constrained.held):
                by_type.setdefault(entry["timing_type"], []).append(entry)
        when = cell.when(constrained)
        for timing_type in sorted(by_type, key=lambda name: (not name.startswith("setup"), name)):
            lines += [
                "      timing () {",
                f'        related_pin : "{cell.clock}";',
                f"        timing_type : {timing_type};",
            ]
            if when:
                lines.append(f'        when : "{when}";')
            if constrained.sdf_cond:
                lines.append(f'        sdf_cond : "{constrained.sdf_cond}";')
            for entry in sorted(by_type[timing_type], key=lambda e: e["group"] != "rise_constraint"):
                # the header declares one constraint template, of the size of the constraint index
                size = (len(entry["data_slews"]), len(entry["clock_slews"]))
                if size != (len(CONSTRAINT_SLEWS_PS),) * 2:
                    raise LibertyError(f"{cell.name}: a {timing_type} {entry['group']} table of pin {pin} is "
                                       f"{size[0]}x{size[1]}, not {len(CONSTRAINT_SLEWS_PS)}x"
                                       f"{len(CONSTRAINT_SLEWS_PS)} as the constraint index")
                lines += _table(entry["group"], entry["data_slews"], entry["clock_slews"], entry["values"],
                                constraint_template(len(entry["data_slews"]), len(entry["clock_slews"])),
                                _passing_number)
            lines.append("      }")
    return lines


def _timing_lines(related, timing_type, sense, arc, names=TABLES):
    lines = [
        "      timing () {",
        f'        related_pin : "{related}";',
        f"        timing_type : {timing_type};",
        f"        timing_sense : {sense};",
    ]
    for name in names:
        lines += _table(name, arc["slews"], arc["loads"], arc[name])
    lines.append("      }")
    return lines


def statetable_text(cell):
    """The clock gate's latch as a statetable: transparent while CLK is low, IQ high when any enable is."""
    enables = list(cell.inputs[1:])
    rows = []
    for state in range(2 ** len(enables)):
        levels = [(state >> (len(enables) - 1 - k)) & 1 for k in range(len(enables))]
        rows.append(" ".join(["L"] + ["H" if level else "L" for level in levels]) + f" : - : {'H' if any(levels) else 'L'}")
    rows.append(" ".join(["H"] + ["-"] * len(enables)) + " : - : N")
    return [f'    statetable ("{" ".join(cell.inputs)}", "IQ") {{',
            f'      table : "{", ".join(rows)}";',
            "    }"]


def _state_lines(cell):
    """The cell's state group: ff, latch, or the clock gate's statetable and internal pin."""
    if cell.kind == "clock-gate":
        return statetable_text(cell) + ["    pin (IQ) {", "      direction : internal;",
                                        '      internal_node : "IQ";', "    }"]
    clock = cell.clock if cell.active_edge == "rise" else f"!{cell.clock}"
    if cell.kind == "latch":
        return ["    latch (IQ, IQN) {", f'      enable : "{clock}";', f'      data_in : "{cell.data}";', "    }"]
    return ["    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', f'      next_state : "{cell.state_function}";', "    }"]


def qcrit_number(value):
    """A critical charge as both the Liberty and the critical-charge CSV write it."""
    return f"{value:.5g}"


def time_number(value):
    """A time constant of a critical-charge group as both the Liberty and the critical-charge CSV write it."""
    return _number(value)


def load_number(value):
    """The output load of a critical-charge group as both the Liberty and the critical-charge CSV write it."""
    return _number(value)


def _finite_positive(value):
    try:
        return math.isfinite(value) and value > 0
    except TypeError:
        return False


def _qcrit_lines(cell, qcrit):
    """One critical-charge group per storage node and polarity, in the order given."""
    lines = []
    seen = set()
    for group in qcrit:
        node, polarity = group["node"], group["polarity"]
        held = tuple(map(tuple, group.get("held", ())))
        name = specs.strike_label(node, polarity, held)
        where = f"{cell.name}: critical charge of {name}"

        # refuse a malformed group
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(node)):
            raise LibertyError(f"{where}: node is not a Liberty name")
        if polarity not in POLARITIES:
            raise LibertyError(f"{where}: polarity is not {' or '.join(POLARITIES)}")
        if any(pin not in cell.inputs[1:] or level not in (0, 1) for pin, level in held) or \
                len(dict(held)) != len(held):
            raise LibertyError(f"{where}: held levels {held} are not levels of the cell's inputs")
        if name in seen:
            raise LibertyError(f"{where}: two groups of the same node, polarity and held levels")
        seen.add(name)
        if group["stored_state"] not in (0, 1):
            raise LibertyError(f"{where}: stored state {group['stored_state']} is not 0 or 1")
        if "output_load_ff" not in group:
            raise LibertyError(f"{where}: no output load")
        if not _finite_positive(group["output_load_ff"]):
            raise LibertyError(f"{where}: output load {group['output_load_ff']} is not finite and positive")
        tau_rise, tau_fall, charges = group["tau_rise_ps"], list(group["tau_fall_ps"]), list(group["qcrit_fc"])
        if len(tau_fall) != len(charges) or not charges:
            raise LibertyError(f"{where}: {len(tau_fall)} fall constants and {len(charges)} charges")
        if not all(_finite_positive(value) for value in charges):
            raise LibertyError(f"{where}: a charge is not finite and positive ({_index(charges, qcrit_number)})")
        if not _finite_positive(tau_rise) or not all(_finite_positive(tau) for tau in tau_fall):
            raise LibertyError(f"{where}: a time constant is not finite and positive")
        if any(later <= earlier for earlier, later in zip([tau_rise] + tau_fall, tau_fall)):
            raise LibertyError(f"{where}: fall constants {_index(tau_fall)} do not rise strictly "
                               f"from the rise constant {_number(tau_rise)}")

        # write the group
        lines += [f"    {QCRIT_GROUP} ({name}) {{",
                  f'      ocf_storage_node : "{node}";',
                  f'      ocf_polarity : "{polarity}";']
        if held:
            lines.append(f'      ocf_when : "{specs.held_condition(held)}";')
        lines += [
                  f"      ocf_stored_state : {int(group['stored_state'])};",
                  f"      ocf_tau_rise_ps : {time_number(tau_rise)};",
                  f"      ocf_output_load_ff : {load_number(group['output_load_ff'])};",
                  f'      ocf_tau_fall_ps : "{_index(tau_fall, time_number)}";',
                  f'      ocf_qcrit_fc : "{_index(charges, qcrit_number)}";']
        if group["rises"]:
            lines.append("      ocf_qcrit_rises_with_tau_fall : true;")
        lines.append("    }")
    return lines


GATE_PIN_ATTRIBUTES = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin",
                       "test": "clock_gate_test_pin"}


def cell_text(cell, area, capacitance, loads, arc, constraints=None, comb=None, qcrit=None):
    """One cell group: state group, pins with setup and hold, the delay arcs of the output, and last the
    critical charge of each storage node and polarity."""
    gate = cell.kind == "clock-gate"
    for entry in (constraints or {}).values():
        if entry.get("pin", cell.data) not in cell.inputs[1:]:
            raise LibertyError(f"{cell.name}: a constraint table of pin {entry.get('pin')}, which is not constrained")
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(area)};"]
    if gate:
        lines.append("    clock_gating_integrated_cell : latch_posedge_precontrol;")
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    lines += _state_lines(cell)
    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{cell.name}: no measured capacitance for pin {pin}")
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == cell.clock:
            lines.append("      clock : true;")
        if gate:
            role = "clock" if pin == cell.clock else ("enable" if pin == cell.data else "test")
            lines.append(f"      {GATE_PIN_ATTRIBUTES[role]} : true;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        lines += _capacitance_lines(capacitance[pin], 6)
        if pin != cell.clock and constraints:
            lines += _constraint_lines(cell, constraints, pin)
        lines.append("    }")
    lines += [f"    pin ({cell.output}) {{", "      direction : output;"]
    if gate:
        lines += ["      clock_gate_out_pin : true;", '      state_function : "CLK & IQ";']
    else:
        lines.append(f'      function : "{"IQN" if cell.output_inverted else "IQ"}";')
    lines += [
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f"      max_capacitance : {_number(max(loads))};",
    ]
    if arc is not None:
        edge = "rising_edge" if cell.active_edge == "rise" else "falling_edge"
        lines += _timing_lines(cell.clock, edge, "non_unate", arc)
    if comb is not None and gate:
        # the gated clock follows CLK, so each GCLK edge has its own arc from the same CLK edge
        lines += _timing_lines(cell.clock, "combinational_rise", "positive_unate", comb, TABLES[:2])
        lines += _timing_lines(cell.clock, "combinational_fall", "positive_unate", comb, TABLES[2:])
    elif comb is not None:
        lines += _timing_lines(cell.data, "combinational", "positive_unate", comb)
    lines.append("    }")
    lines += _qcrit_lines(cell, qcrit or [])
    lines.append("  }")
    return "\n".join(lines) + "\n"


def library_text(corner, header, cells_text, generator, cell=None):
    return header_text(corner, header, generator, cell) + "".join(cells_text) + "}\n"


def merge(paths, out_path, corner_name, generator):
    """One library from per-cell files whose headers are equal."""
    headers = []
    bodies = []
    for path in paths:
        text = Path(path).read_text()
        start = text.find("\n  cell (")
        if start < 0 or not text.rstrip().endswith("}"):
            raise LibertyError(f"{path}: not a one-cell library written by ocf")
        head = text[:start + 1].split("\n", 1)[1]
        if not re.match(r"library \([A-Za-z0-9_]+\) \{\n", head):
            raise LibertyError(f"{path}: no library line after the generated notice")
        headers.append(head.split("\n", 1)[1])
        bodies.append(text[start + 1:text.rstrip().rfind("}")])
    if not headers:
        raise LibertyError(f"no cell libraries to merge for {corner_name}")
    for path, head in zip(paths, headers):
        if head != headers[0]:
            raise LibertyError(f"{path}: header differs from {paths[0]}")
    text = (f"/* Generated by {generator} (OpenCornerFlops); do not edit. */\n"
            f"library (ocf_{corner_name}) {{\n" + headers[0] + "".join(bodies) + "}\n")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return out_path
