"""Yosys mapping check"""

import argparse
import gzip
import json
import re
import shutil
import subprocess
import sys
import zlib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ocf import kit, misses, specs

ROOT = Path(__file__).resolve().parent.parent
DESIGNS_DIR = ROOT / "designs"
SCRIPT_NAME = "map.ys"
CLOCK_PORT = "clk"
KIT_LIBRARIES = ("simple", "invbuf")
CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.M)


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Expected:
    cell: str
    kind: str
    edge: str
    count: int


# the kind and edge each design needs, checked against the cell list
DESIGNS = {
    "counter_rise": (Expected("DFFHQNx1_ASAP7_75t_R", "flip-flop", "rise", 4),),
    "counter_fall": (Expected("DFFLQNx2_ASAP7_75t_R", "flip-flop", "fall", 4),),
    "latch_register_high": (Expected("DHLx1_ASAP7_75t_R", "latch", "rise", 4),),
    "latch_register_low": (Expected("DLLx2_ASAP7_75t_R", "latch", "fall", 4),),
}


@dataclass(frozen=True)
class Instance:
    name: str
    type: str
    connections: dict


@dataclass(frozen=True)
class Netlist:
    clock: list
    instances: list


@dataclass
class Result:
    corner: str
    design: str
    counts: Counter = field(default_factory=Counter)
    problems: list = field(default_factory=list)
    # the pending rows of the design's expected cells, all left out of the corner's library, which make its
    # failure a listed miss
    listed: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def failed(self):
        return bool(self.problems) and not self.listed


def kit_library(name, process, lib_dir=None):
    """The kit's RVT library of one group and process; a link and its target count once."""
    try:
        folder = Path(lib_dir) if lib_dir else kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    except kit.KitError as err:
        raise MappingError(str(err)) from None
    found = {path.resolve() for path in folder.glob(f"asap7sc7p5t_{name.upper()}_RVT_{process.upper()}_nldm_*.lib.gz")}
    if len(found) != 1:
        raise MappingError(f"expected one {name.upper()} RVT library of process '{process}' in {folder}, "
                           f"found {len(found)}")
    return found.pop()


def unzip(path, folder):
    out = Path(folder) / Path(path).name.removesuffix(".gz")
    try:
        with gzip.open(path, "rb") as handle:
            out.write_bytes(handle.read())
    except (OSError, EOFError, zlib.error) as err:
        raise MappingError(f"{path}: cannot be unzipped ({err})") from None
    return out


def library_cells(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise MappingError(f"{path}: cannot be read ({err})") from None
    names = set(CELL_GROUP.findall(text))
    if not names:
        raise MappingError(f"{path}: no cell group")
    return names


def clock_pins(design, cells):
    """Clock pin of each expected cell of the design, after checking its kind and edge in the cell list."""
    known = {cell.name: cell for cell in cells}
    pins = {}
    for entry in DESIGNS[design]:
        cell = known.get(entry.cell)
        if cell is None:
            raise MappingError(f"{entry.cell} is not in the cell list")
        if (cell.kind, cell.active_edge) != (entry.kind, entry.edge):
            raise MappingError(f"{entry.cell} is a {cell.kind} on the {cell.active_edge} edge in the cell list, "
                               f"the design needs a {entry.kind} on the {entry.edge} edge")
        pins[entry.cell] = cell.clock
    return pins


def read_netlist(path, design):
    """The clock port's bits and the instances of a Yosys JSON netlist that holds the design alone."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MappingError(f"{path}: Yosys wrote no netlist") from None
    except (OSError, UnicodeDecodeError, ValueError) as err:
        raise MappingError(f"{path}: not a Yosys JSON netlist ({err})") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: no module list")
    if set(modules) != {design}:
        raise MappingError(f"{path}: modules {', '.join(sorted(modules)) or 'none'}, expected {design} alone")
    module = modules[design]
    ports = module.get("ports") if isinstance(module, dict) else None
    cells = module.get("cells") if isinstance(module, dict) else None
    if not isinstance(ports, dict) or not isinstance(cells, dict):
        raise MappingError(f"{path}: module {design} has no ports or no cells")
    clock = ports.get(CLOCK_PORT)
    if (not isinstance(clock, dict) or clock.get("direction") != "input"
            or not isinstance(clock.get("bits"), list) or len(clock["bits"]) != 1):
        raise MappingError(f"{path}: module {design} has no one-bit input port {CLOCK_PORT}")

    instances = []
    for name, cell in cells.items():
        if (not isinstance(cell, dict) or not isinstance(cell.get("type"), str)
                or not isinstance(cell.get("connections"), dict)):
            raise MappingError(f"{path}: cell {name} has no type or no connections")
        instances.append(Instance(name, cell["type"], cell["connections"]))
    return Netlist(clock["bits"], instances)


def judge(netlist, design, clocks, written, combinational):
    """Cell counts of a mapped netlist, and its problems against the design's expected cells."""
    counts = Counter(instance.type for instance in netlist.instances)
    wanted = {entry.cell: entry.count for entry in DESIGNS[design]}
    problems = []

    # compare the written cells
    for name in sorted(set(wanted) | (set(counts) & written)):
        if counts[name] != wanted.get(name, 0):
            problems.append(f"{name}: {counts[name]} mapped, expected {wanted.get(name, 0)}")

    # refuse unmapped and unknown cells
    for name in sorted(counts):
        if name.startswith("$"):
            problems.append(f"{counts[name]} unmapped {name}")
        elif name not in written and name not in combinational:
            problems.append(f"cell {name} is in none of the libraries")

    # check the clock connections
    for instance in netlist.instances:
        pin = clocks.get(instance.type)
        if pin and instance.connections.get(pin) != netlist.clock:
            problems.append(f"{instance.type} {instance.name}: pin {pin} is not on port {CLOCK_PORT}")
    return counts, problems


def run_yosys(design, folder):
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    log = Path(folder) / f"{design}.log"
    done = subprocess.run(["yosys", "-q", "-l", log.name, "-s", f"{design}.ys"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else done.stderr
        errors = [line for line in text.splitlines() if line.startswith("ERROR")]
        last = errors[-1] if errors else (text.strip().splitlines() or ["no output"])[-1]
        raise MappingError(f"yosys exited {done.returncode} ({last.strip()}), see {log}")


def prepare(corner, written, folder, kit_dir=None):
    """Copy the written library and unzip the kit's libraries into the run folder."""
    written = Path(written)
    if not written.is_file():
        raise MappingError(f"{written}: written library not found")
    files = {"written": Path(folder) / written.name}
    shutil.copyfile(written, files["written"])
    for name in KIT_LIBRARIES:
        files[name] = unzip(kit_library(name, corner.process, kit_dir), folder)
    return files


def check_design(corner, design, folder, files, cell_names, cells, designs_dir, pending=()):
    result = Result(corner.name, design)
    source = Path(designs_dir) / f"{design}.v"
    if not source.is_file():
        raise MappingError(f"{source}: design not found")
    clocks = clock_pins(design, cells)
    absent = [name for name in clocks if name not in cell_names["written"]]
    result.problems += [f"{name} is not in the library" for name in absent]
    rows = [f"ocf:liberty:{name}/{corner.name}/present" for name in absent]
    if absent and set(absent) == set(clocks) and all(row in pending for row in rows):
        result.listed = rows

    # fill the script and run it
    template = Path(designs_dir) / SCRIPT_NAME
    try:
        script = template.read_text().format(design=design, **{key: path.name for key, path in files.items()})
    except OSError as err:
        raise MappingError(f"{template}: cannot be read ({err})") from None
    except (KeyError, IndexError, ValueError) as err:
        raise MappingError(f"{template}: cannot be filled in ({err!r})") from None
    shutil.copyfile(source, Path(folder) / source.name)
    (Path(folder) / f"{design}.ys").write_text(script)
    run_yosys(design, folder)

    # judge the netlist
    netlist = read_netlist(Path(folder) / f"{design}.json", design)
    combinational = set().union(*(cell_names[name] for name in KIT_LIBRARIES))
    result.counts, problems = judge(netlist, design, clocks, cell_names["written"], combinational)
    result.problems += problems
    return result


def check_corner(corner, written, folder, cells, designs=None, designs_dir=DESIGNS_DIR, kit_dir=None, pending=()):
    """Map each design onto the written library of the corner; a result for each design, whatever failed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    names = list(designs or DESIGNS)
    try:
        files = prepare(corner, written, folder, kit_dir)
        cell_names = {key: library_cells(path) for key, path in files.items()}
    except (MappingError, OSError) as err:
        results = [Result(corner.name, name, problems=[str(err)]) for name in names]
        for result in results:
            report(result, set())
        return results

    kit_names = " and ".join(files[name].name for name in KIT_LIBRARIES)
    print(f"mapping: {corner.name}: {written} with {kit_names}, yosys -q -l <design>.log -s <design>.ys "
          f"in {folder}", file=sys.stderr)
    results = []
    for name in names:
        try:
            result = check_design(corner, name, folder, files, cell_names, cells, designs_dir, pending)
        except (MappingError, OSError) as err:
            result = Result(corner.name, name, problems=[str(err)])
        report(result, cell_names["written"])
        results.append(result)
    return results


def report(result, written):
    mapped = ", ".join(f"{name} {count}" for name, count in
                       sorted(result.counts.items(), key=lambda item: (item[0] not in written, item[0])))
    verdict = ("PASS" if result.passed else
               f"MISS, listed in the pending list as {', '.join(result.listed)}" if result.listed else "FAIL")
    print(f"mapping: {result.corner} {result.design}: {verdict}, {mapped or 'no netlist'}", file=sys.stderr)
    for problem in result.problems:
        print(f"mapping: {result.corner} {result.design}: {problem}", file=sys.stderr)


def command(args):
    try:
        cells = specs.read_cells(args.cells)
        corners = {corner.name: corner for corner in specs.read_corner_files(args.corners)}
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise specs.SpecError(f"not in the spec: {', '.join(unknown)}")
        pending = {key for key, _ in misses.read_pending(args.pending)}
    except (specs.SpecError, misses.MissesError, OSError) as err:
        print(f"mapping: error: {err}", file=sys.stderr)
        return 2

    results = []
    for name in args.corner:
        written = Path(args.libs or Path(args.build) / "lib") / f"ocf_{name}.lib"
        results += check_corner(corners[name], written, Path(args.build) / "mapping" / name, cells, pending=pending)
    failed = sum(result.failed for result in results)
    listed = sum(result.failed != (not result.passed) for result in results)
    print(f"mapping: {len(results)} designs at {len(args.corner)} corners, {failed} failing, "
          f"{listed} listed misses", file=sys.stderr)
    return 1 if failed else 0


def arguments(parser):
    parser.add_argument("--corner", nargs="+", required=True)
    parser.add_argument("--cells", default="cells.toml")
    parser.add_argument("--corners", nargs="+", default=["corners/reference.toml", "corners/default.toml"])
    parser.add_argument("--libs", help="folder of the merged libraries ocf_<corner>.lib, <build>/lib by default")
    parser.add_argument("--pending", default="signoff/pending", help="the misses list, whose rows of cells "
                        "left out of a library make the designs that need them listed misses")


def add_parser(subparsers):
    parser = subparsers.add_parser("mapping", help="map two counters and a latch register onto each merged library")
    arguments(parser)
    parser.set_defaults(func=command)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocf.mapping")
    parser.add_argument("--build", default="build")
    arguments(parser)
    return command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
