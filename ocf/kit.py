"""Kit netlists and model cards"""

import functools
import gzip
import hashlib
import os
import re
import zlib
from dataclasses import dataclass, replace
from pathlib import Path

PROCESS_CARDS = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}
HEAD_BYTES = 1 << 20


class KitError(Exception):
    pass


class CellMissing(KitError):
    pass


class NodeMapError(KitError):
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


def schematic_path():
    return pdk_root() / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"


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


def _file_key(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    status = path.stat()
    return str(path.resolve()), (status.st_size, status.st_mtime_ns)


def _read_blocks(key):
    try:
        return _netlist_blocks(*key)
    except (OSError, UnicodeDecodeError) as err:
        raise KitError(f"{key[0]}: cannot be read ({err})") from None


def extract_cell(cell, netlist=None):
    """The cell and its PM_ subcircuits, with devices renamed N* and no W."""
    path = Path(netlist) if netlist else netlist_path()
    blocks = _read_blocks(_file_key(path, "kit netlist"))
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


def write_cell(cell, folder):
    """The cell's netlist written into folder as <cell>.sp, rewritten only where its text changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    text = extract_cell(cell)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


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


STRIKE_KINDS = {"101": "nmos", "010": "pmos"}
SUPPLY_NETS = ("VDD", "VSS")


@dataclass(frozen=True)
class StrikeSite:
    node: str
    polarity: str
    net: str
    device: str
    nfin: int
    fingers: tuple
    terminal: str
    # the other node of the latch loop, and the extracted terminal where it is read
    partner: str = ""
    partner_terminal: str = ""


@dataclass(frozen=True)
class _Device:
    name: str
    model: str
    nfin: int
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return self.model.lower()[:4]


@dataclass(frozen=True)
class _Merged:
    name: str
    model: str
    nfin: int
    gate: str
    diffusion: tuple
    bulk: str
    fingers: tuple

    @property
    def kind(self):
        return self.model.lower()[:4]


def _natural(name):
    parts = re.split(r"(\d+)", name)
    return tuple(int(part) if i % 2 else part for i, part in enumerate(parts))


def _parse_device(cell, line, prefix=""):
    fields = _strip_comment(line).split()
    positional = [f for f in fields if "=" not in f]
    params = dict(f.lower().split("=", 1) for f in fields if "=" in f)
    if len(positional) < 6:
        raise KitError(f"{cell}: device line too short: {line}")
    name, drain, gate, source, bulk, model = positional[:6]
    if model.lower()[:4] not in ("nmos", "pmos"):
        raise KitError(f"{cell}: device {name} has unknown model {model}")
    try:
        nfin = int(params["nfin"])
    except (KeyError, ValueError):
        raise KitError(f"{cell}: device {name} has no whole nfin") from None
    return _Device(prefix + name, model, nfin, drain, gate, source, bulk)


def _cell_body(blocks, cell, path):
    if cell not in blocks:
        raise CellMissing(f"cell {cell} is not in {Path(path).name}")
    header, *body = blocks[cell]
    return header.split()[2:], [l for l in body if l.strip() and not l.startswith("*") and l != ".ends"]


class _Nets:
    """Union of the nodes that a PM_ resistor network joins into one net."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def _collapse_pm(cell, blocks, line):
    fields = _strip_comment(line).split()
    name = fields[-1]
    if not name.startswith(f"PM_{cell}%") or name not in blocks:
        raise KitError(f"{cell}: instance of unknown subcircuit {name}")
    ports = blocks[name][0].split()[2:]
    actual = fields[1:-1]
    if len(actual) != len(ports):
        raise KitError(f"{cell}: {name} has {len(ports)} ports, instance gives {len(actual)}")

    # join nodes through the resistors only
    local = _Nets()
    for body_line in blocks[name][1:]:
        words = _strip_comment(body_line).split()
        if words and words[0][0] in "rR":
            if len(words) < 4:
                raise KitError(f"{name}: resistor line too short: {body_line}")
            local.join(words[1], words[2])

    # skip port vss, the capacitors' ground
    groups = {}
    for port, node in zip(ports[1:], actual[1:]):
        groups.setdefault(local.find(port), []).append(node)
    return list(groups.values())


def _merge_parallel(devices, net):
    groups = {}
    for device in sorted(devices, key=lambda d: _natural(d.name)):
        pair = tuple(sorted((net(device.drain), net(device.source))))
        key = (device.model.lower(), net(device.gate), pair, net(device.bulk))
        groups.setdefault(key, []).append(device)
    merged = []
    for (_, gate, pair, bulk), group in groups.items():
        names = tuple(d.name for d in group)
        merged.append(_Merged(names[0], group[0].model, sum(d.nfin for d in group), gate, pair, bulk, names))
    return merged


def _schematic_graph(cell, key):
    ports, body = _cell_body(_read_blocks(key), cell, key[0])
    devices = [_parse_device(cell, l) for l in body if l[0] in "mM"]
    return ports, _merge_parallel(devices, lambda node: node)


def _extracted_graph(cell, key):
    blocks = _read_blocks(key)
    ports, body = _cell_body(blocks, cell, key[0])
    devices = []
    nets = _Nets()
    for line in body:
        if line[0] in "mM":
            devices.append(_parse_device(cell, line, "N"))
        elif line[0] in "xX":
            for group in _collapse_pm(cell, blocks, line):
                for node in group[1:]:
                    nets.join(group[0], node)

    # name each net after its cell port, else its first node
    members = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            nets.find(node)
    for node in nets.parent:
        members.setdefault(nets.find(node), []).append(node)
    upper_ports = {p.upper(): p for p in ports}
    names = {}
    for group in members.values():
        port = next((upper_ports[n.upper()] for n in group if n.upper() in upper_ports), None)
        name = port or min(group, key=_natural)
        names.update((n, name) for n in group)
    return ports, _merge_parallel(devices, names.__getitem__), {d.name: d for d in devices}, names


def _refine(graphs, anchors):
    """Stable colour classes of the nets and devices of both graphs together."""
    colour = {}
    incidence = {}
    for side, devices in enumerate(graphs):
        for i, device in enumerate(devices):
            colour[side, "d", i] = ("device", device.model.lower(), device.nfin)
            roles = [("g", device.gate), ("b", device.bulk)] + [("sd", n) for n in device.diffusion]
            for role, net in roles:
                incidence.setdefault((side, "n", net), []).append((role, (side, "d", i)))
        for net in dict.fromkeys(n for (s, _, n) in incidence if s == side):
            colour[side, "n", net] = ("port", net.upper()) if net.upper() in anchors else ("net",)

    classes = len(set(colour.values()))
    while True:
        signature = {}
        for item in colour:
            side, what, index = item
            if what == "d":
                device = graphs[side][index]
                diffusion = tuple(sorted(colour[side, "n", n] for n in device.diffusion))
                signature[item] = (colour[item], colour[side, "n", device.gate], diffusion,
                                   colour[side, "n", device.bulk])
            else:
                around = sorted((role, colour[other]) for role, other in incidence[item])
                signature[item] = (colour[item], tuple(around))
        numbers = {}
        colour = {item: numbers.setdefault(sig, len(numbers)) for item, sig in signature.items()}
        if len(numbers) == classes:
            return colour
        classes = len(numbers)


class _CellMatch:
    def __init__(self, cell, schematic_key, netlist_key):
        self.cell = cell
        ports, self.schematic = _schematic_graph(cell, schematic_key)
        extracted_ports, self.extracted, self.fingers, self.nets = _extracted_graph(cell, netlist_key)
        anchors = {p.upper() for p in ports + extracted_ports} | set(SUPPLY_NETS)
        self.colour = _refine((self.schematic, self.extracted), anchors)
        self.members = {}
        for item, number in self.colour.items():
            self.members.setdefault(number, ([], []))[item[0]].append(item)

    def _counterpart(self, node):
        nets = sorted(item[2] for item in self.colour if item[:2] == (0, "n"))
        named = [n for n in nets if n == node] or [n for n in nets if n.upper() == node.upper()]
        if not named:
            raise NodeMapError(f"{self.cell}: storage node {node} is missing from the schematic")
        if len(self.schematic) != len(self.extracted):
            raise NodeMapError(f"{self.cell}: storage node {node} is missing, {len(self.schematic)} "
                               f"schematic devices against {len(self.extracted)} extracted")
        ours, theirs = self.members[self.colour[0, "n", named[0]]]
        if not theirs or len(ours) != len(theirs):
            raise NodeMapError(f"{self.cell}: storage node {node} is missing from the extracted netlist "
                               f"({len(ours)} schematic nets against {len(theirs)} in its class)")
        if len(ours) > 1:
            names = ", ".join(sorted(item[2] for item in ours + theirs))
            raise NodeMapError(f"{self.cell}: storage node {node} is ambiguous among {names}")
        return named[0], theirs[0][2]

    def devices(self):
        mapped = {}
        for ours, theirs in self.members.values():
            if len(ours) == len(theirs) == 1 and ours[0][1] == "d":
                device = self.extracted[theirs[0][2]]
                mapped[self.schematic[ours[0][2]].name] = (device.nfin, device.fingers)
        return mapped

    def site(self, node, polarity):
        kind = STRIKE_KINDS[polarity]
        ours, theirs = self._counterpart(node)

        # widest device on the node, ties to the schematic name in natural order (MM6 before MM12)
        candidates = [i for i, d in enumerate(self.schematic) if d.kind == kind and ours in d.diffusion]
        if not candidates:
            raise NodeMapError(f"{self.cell}: storage node {node} has no {kind.upper()} diffusion "
                               f"for polarity {polarity}")
        chosen = min(candidates, key=lambda i: (-self.schematic[i].nfin, _natural(self.schematic[i].name)))

        # Devices of one class on the node are interchangeable, so they are paired in natural order.
        ours_class, theirs_class = self.members[self.colour[0, "d", chosen]]
        ours_on = sorted((i for _, _, i in ours_class if ours in self.schematic[i].diffusion),
                         key=lambda i: _natural(self.schematic[i].name))
        theirs_on = sorted((i for _, _, i in theirs_class if theirs in self.extracted[i].diffusion),
                           key=lambda i: _natural(self.extracted[i].name))
        if len(ours_on) != len(theirs_on):
            raise NodeMapError(f"{self.cell}: storage node {node} is missing device "
                               f"{self.schematic[chosen].name} in the extracted netlist")
        device = self.schematic[chosen]
        merged = self.extracted[theirs_on[ours_on.index(chosen)]]

        first = self.fingers[merged.fingers[0]]
        terminal = first.drain if self.nets[first.drain] == theirs else first.source
        return StrikeSite(node, polarity, theirs, device.name, merged.nfin, merged.fingers, terminal)


@functools.lru_cache(maxsize=16)
def _cell_match(cell, schematic_key, netlist_key):
    return _CellMatch(cell, schematic_key, netlist_key)


def _match(cell, netlist, schematic):
    netlist_key = _file_key(Path(netlist) if netlist else netlist_path(), "kit netlist")
    schematic_key = _file_key(Path(schematic) if schematic else schematic_path(), "kit schematic")
    return _cell_match(cell, schematic_key, netlist_key)


def device_map(cell, netlist=None, schematic=None):
    """Merged nfin and extracted fingers of each schematic device; symmetric devices are left out."""
    return _match(cell, netlist, schematic).devices()


def partner_of(cell, node, latches):
    """The other storage node of the latch that holds node; latches maps each storage node to its latch."""
    if node not in latches:
        raise NodeMapError(f"{cell}: storage node {node} belongs to no latch")
    others = [other for other, latch in latches.items() if latch == latches[node] and other != node]
    if len(others) != 1:
        raise NodeMapError(f"{cell}: the {latches[node]} latch of {node} has {len(others) + 1} storage nodes, "
                           "not two")
    return others[0]


def storage_map(cell, nodes, netlist=None, schematic=None, latches=None):
    """Strike site of each storage node for both polarities, keyed by (node, polarity); given latches (node to
    its latch), each site also names the other node of its latch loop and a terminal on it."""
    match = _match(cell, netlist, schematic)
    sites = {}
    for node in nodes:
        for polarity in STRIKE_KINDS:
            site = match.site(node, polarity)
            if latches is not None:
                partner = partner_of(cell, node, latches)
                site = replace(site, partner=partner, partner_terminal=match.site(partner, polarity).terminal)
            sites[node, polarity] = site
    return sites


def storage_map_lines(cell, nodes, netlist=None, schematic=None, latches=None):
    lines = []
    for site in storage_map(cell, nodes, netlist, schematic, latches).values():
        line = (f"{cell} {site.node} {site.polarity} {site.device} nfin={site.nfin} "
                f"fingers={','.join(site.fingers)} at {site.terminal}")
        if site.partner:
            line += f", partner {site.partner} at {site.partner_terminal}"
        lines.append(line)
    return lines
