"""ngspice binary raw files"""

import math
from pathlib import Path

import numpy as np

SINGLE_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


class RawError(Exception):
    pass


class Plot:
    """One plot of a raw file, its vectors looked up by name in any case."""

    def __init__(self, title, date, plotname, flags, names, data, commands=(), options=(), dimensions=None):
        self.title = title
        self.date = date
        self.plotname = plotname
        self.flags = flags
        self.names = list(names)
        self.data = data
        self.commands = list(commands)
        self.options = list(options)
        self.dimensions = dimensions
        self._keys = {name.lower(): name for name in reversed(self.names)}

    @property
    def scale(self):
        return self.data[self.names[0]]

    @property
    def complex(self):
        return "complex" in self.flags.lower().split()

    def __getitem__(self, name):
        key = self._keys.get(name.lower())
        if key is None:
            raise KeyError(f"no vector {name} in plot '{self.plotname}' (has {', '.join(self.names)})")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self._keys

    def __len__(self):
        return len(self.scale)

    def __repr__(self):
        kind = "complex" if self.complex else "real"
        return f"Plot({self.plotname!r}, {kind}, {len(self.names)} vectors, {len(self)} points)"


def read_raw(path):
    """Every plot of a binary raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not blob:
        raise RawError(f"{path}: empty file, no plots")

    plots = []
    offset = 0
    while offset < len(blob):
        where = f"{path}, plot {len(plots) + 1} at byte {offset}"
        header, offset = _read_header(blob, offset, where)
        where = f"{path}, plot {len(plots) + 1} '{header['plotname']}'"
        plot, offset = _read_data(blob, offset, header, where)
        plots.append(plot)
    return plots


def _read_header(blob, offset, where):
    header = {"commands": [], "options": [], "variables": None}
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{where}: header ends without a Binary: line")
        line = blob[offset:end].decode("utf-8", "replace").rstrip("\r")
        offset = end + 1

        # sort the line by its key
        key, colon, value = line.partition(":")
        key = " ".join(key.lower().split())
        value = value.strip()
        if not colon:
            raise RawError(f"{where}: garbled header line {line[:60]!r}")
        if key == "binary":
            break
        if key == "values":
            raise RawError(f"{where}: ASCII raw file, write it with set filetype=binary")
        if key == "command":
            header["commands"].append(value)
        elif key == "option":
            header["options"].append(value)
        elif key == "variables":
            if header["variables"] is not None:
                raise RawError(f"{where}: two Variables: sections in one header")
            header["variables"], offset = _read_variables(blob, offset, value, header, where)
        elif key in SINGLE_KEYS:
            if key in header:
                raise RawError(f"{where}: header repeats '{key}', a previous plot is malformed")
            header[key] = value
        else:
            raise RawError(f"{where}: unknown header line {line[:60]!r}")

    # check the required fields
    missing = [key for key in REQUIRED_KEYS if key not in header]
    if header["variables"] is None:
        missing.append("variables")
    if missing:
        raise RawError(f"{where}: header lacks {', '.join(missing)}")
    header["npoints"] = _count(header["no. points"], "No. Points", where)
    _check_flags(header["flags"], where)
    if "dimensions" in header:
        header["dimensions"] = _dims(header["dimensions"], where)
        if math.prod(header["dimensions"]) != header["npoints"]:
            raise RawError(f"{where}: Dimensions {header['dimensions']} do not give {header['npoints']} points")
    return header, offset


def _read_variables(blob, offset, first, header, where):
    if "no. variables" not in header:
        raise RawError(f"{where}: Variables: comes before No. Variables:")
    nvars = _count(header["no. variables"], "No. Variables", where)
    if nvars < 1:
        raise RawError(f"{where}: No. Variables is {nvars}, a plot needs its scale")

    # take the variable lines, the first one may share the Variables: line
    variables = []
    pending = [first] if first else []
    for index in range(nvars):
        if pending:
            line = pending.pop()
        else:
            end = blob.find(b"\n", offset)
            if end < 0:
                raise RawError(f"{where}: file ends inside the variable list")
            line = blob[offset:end].decode("utf-8", "replace").rstrip("\r")
            offset = end + 1
        variables.append(_variable(line, index, where))
    return variables, offset


def _variable(line, index, where):
    # ngspice separates index, name and type by tabs and appends min=, grid=, dims= to the type
    fields = [f for f in line.strip().split("\t") if f]
    if len(fields) < 3:
        fields = line.split()
    if len(fields) < 3 or fields[0].strip() != str(index):
        raise RawError(f"{where}: bad variable line {index}: {line[:60]!r}")
    name = fields[1].strip()
    attributes = " ".join(fields[2:]).split()[1:]
    dims = None
    for attribute in attributes:
        key, _, value = attribute.partition("=")
        if key == "dims":
            dims = _dims(value, where)
    return name, dims


def _count(text, label, where):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{where}: {label} is not an integer: {text!r}") from None
    if value < 0:
        raise RawError(f"{where}: {label} is negative: {value}")
    return value


def _dims(text, where):
    try:
        dims = tuple(int(d) for d in text.split(","))
    except ValueError:
        raise RawError(f"{where}: bad dimensions {text!r}") from None
    if not dims or min(dims) < 0:
        raise RawError(f"{where}: bad dimensions {text!r}")
    return dims


def _check_flags(text, where):
    flags = text.lower().split()
    unknown = [f for f in flags if f not in ("real", "complex", "padded", "unpadded")]
    if unknown:
        raise RawError(f"{where}: unknown flag {unknown[0]!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{where}: Flags must say real or complex, not {text!r}")


def _read_data(blob, offset, header, where):
    npoints = header["npoints"]
    variables = header["variables"]
    names = [name for name, _ in variables]
    lengths = np.array([npoints if dims is None else math.prod(dims) for _, dims in variables])
    if lengths.max(initial=0) > npoints:
        raise RawError(f"{where}: a vector is longer than No. Points ({npoints})")

    # lay out the values, unpadded files skip the ends of short vectors
    flags = header["flags"].lower().split()
    dtype = np.dtype("<c16") if "complex" in flags else np.dtype("<f8")
    present = None
    count = npoints * len(names)
    if "unpadded" in flags and lengths.min() < npoints:
        present = np.arange(npoints)[:, None] < lengths[None, :]
        count = int(present.sum())
    size = count * dtype.itemsize
    if len(blob) - offset < size:
        raise RawError(
            f"{where}: truncated, header promises {npoints} points of {len(names)} vectors "
            f"({size} bytes) but only {len(blob) - offset} bytes remain"
        )
    values = np.frombuffer(blob, dtype=dtype, count=count, offset=offset)
    offset += size

    # split into vectors
    if present is None:
        table = values.reshape(npoints, len(names))
    else:
        table = np.zeros(present.shape, dtype=dtype)
        table[present] = values
    native = np.complex128 if dtype.kind == "c" else np.float64
    data = {}
    first_spelling = {}
    for column, (name, length) in enumerate(zip(names, lengths)):
        vector = table[:length, column].astype(native)
        previous = first_spelling.setdefault(name.lower(), name)
        if previous not in data:
            data[name] = vector
        elif not np.array_equal(data[previous], vector, equal_nan=True):
            raise RawError(f"{where}: two different vectors named {name}")

    plot = Plot(
        title=header.get("title", ""),
        date=header.get("date", ""),
        plotname=header["plotname"],
        flags=header["flags"],
        names=names,
        data=data,
        commands=header["commands"],
        options=header["options"],
        dimensions=header.get("dimensions"),
    )
    return plot, offset
