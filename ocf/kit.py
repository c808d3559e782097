"""Kit netlists and model cards"""

import functools
import gzip
import hashlib
import os
import re
import zlib
from pathlib import Path

PROCESS_CARDS = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}
HEAD_BYTES = 1 << 20


class KitError(Exception):
    pass


class CellMissing(KitError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set")
    return Path(home)


def netlist_path():
    return pdk_root() / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def osdi_path():
    return pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def model_card(process):
    if process not in PROCESS_CARDS:
        raise KitError(f"unknown process '{process}' (tt, ff or ss)")
    return pdk_root() / "asap7" / "models" / "ngspice" / PROCESS_CARDS[process]


def lef_path():
    return flow_home() / "platforms" / "asap7" / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"


def liberty_head(path):
    """The text of a Liberty file before its first cell or macro group, compressed or not."""
    path = Path(path)
    try:
        opener = gzip.open if path.name.endswith(".gz") else open
        with opener(path, "rb") as handle:
            text = handle.read(HEAD_BYTES).decode("utf-8")
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as err:
        raise KitError(f"{path}: cannot be read ({err})") from None
    match = re.search(r"^\s*(cell|macro)\s*\(", text, re.M)
    return text[:match.start()] if match else text


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _logical_lines(text):
    # join SPICE continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckts(lines):
    blocks = {}
    name = None
    body = []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            body = [line]
        elif lower.startswith(".ends") and name is not None:
            body.append(".ends")
            blocks[name] = body
            name = None
        elif name is not None:
            body.append(line)
    return blocks


def _strip_comment(line):
    # the extractor's $X=, $Y= and $w= fields are comments to ngspice
    return line.split("$", 1)[0].rstrip()


def _device_line(line):
    fields = line.split()
    if len(fields) < 6:
        raise KitError(f"device line too short: {line}")
    fields[0] = "N" + fields[0]
    fields = [f for f in fields if not f.upper().startswith("W=")]
    return " ".join(fields)


@functools.lru_cache(maxsize=4)
def _netlist_blocks(path, stamp):
    """The subcircuits of a netlist file, read once for each size and time stamp of the file."""
    return _subckts(_logical_lines(Path(path).read_text()))


def extract_cell(cell, netlist=None):
    """The cell and its PM_ subcircuits, with devices renamed N* and no W."""
    path = Path(netlist) if netlist else netlist_path()
    if not path.is_file():
        raise KitError(f"kit netlist not found: {path}")
    status = path.stat()
    blocks = _netlist_blocks(str(path.resolve()), (status.st_size, status.st_mtime_ns))
    if cell not in blocks:
        raise CellMissing(f"cell {cell} is not in the kit's {path.name}")

    prefix = f"PM_{cell}%"
    out = [f"* {cell} from {path.name}, devices renamed N*, W dropped"]
    for name, body in blocks.items():
        if name.startswith(prefix):
            out.extend(_strip_comment(line) for line in body if not line.startswith("*"))
    for line in blocks[cell]:
        if line.startswith("*") or not line.strip():
            continue
        line = _strip_comment(line)
        if re.match(r"^M", line):
            line = _device_line(line)
        out.append(line)
    return "\n".join(l for l in out if l.strip()) + "\n"


def cell_ports(cell, netlist=None):
    text = extract_cell(cell, netlist)
    for line in text.splitlines():
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            return line.split()[2:]
    raise KitError(f"no .subckt line for {cell}")


def cell_area(cell, lef=None):
    """Area in um2 from the kit's LEF SIZE statement."""
    path = Path(lef) if lef else lef_path()
    if not path.is_file():
        raise KitError(f"kit LEF not found: {path}")
    text = path.read_text()
    match = re.search(rf"MACRO\s+{re.escape(cell)}\s*\n(.*?)END\s+{re.escape(cell)}", text, re.S)
    if not match:
        raise KitError(f"cell {cell} is not in {path.name}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"no SIZE for {cell} in {path.name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)
