# ----------------------------------------------------------------------
# raw.py  ngspice raw file reader, ASCII and binary
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read completely and exactly."""


# ----------------------------------------------------------------------
# Plot container
# ----------------------------------------------------------------------

class VectorTable(dict):
    """Vectors by name, looked up without regard to case."""

    def __init__(self):
        super().__init__()
        self._keys = {}

    def __setitem__(self, name, vector):
        self._keys[name.lower()] = name
        super().__setitem__(name, vector)

    def __getitem__(self, name):
        try:
            return super().__getitem__(self._keys[name.lower()])
        except KeyError:
            raise KeyError(f"no vector {name!r}, the plot holds "
                           f"{', '.join(self.keys())}") from None

    def __contains__(self, name):
        return name.lower() in self._keys

    def get(self, name, default=None):
        return self[name] if name in self else default


@dataclass
class Plot:
    """One plot of a raw file. The first variable is the scale."""

    title:     str
    plotname:  str
    flags:     list
    variables: list
    data:      VectorTable = field(default_factory=VectorTable)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self.data[self.variables[0][0]])


# ----------------------------------------------------------------------
# Header grammar
# ----------------------------------------------------------------------

HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables",
               "No. Points", "Dimensions", "Command", "Option")
KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded"}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?"
                    r"|[+-]?(nan|inf|infinity)", re.IGNORECASE)
NEXT_PLOT = re.compile(rb"^(Title|Plotname):", re.MULTILINE)


def read(path):
    """Read every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror or error}") from None
    if not content.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends without a data section")
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(text, key, path):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: {key} is not a whole number: {text!r}") from None
    if value < 0:
        raise RawError(f"{path}: {key} is negative: {value}")
    return value


# ----------------------------------------------------------------------
# One plot
# ----------------------------------------------------------------------

def _read_plot(content, position, path):
    header = {}
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon:
            raise RawError(f"{path}: unparsed header line {line!r}")
        if key in ("Values", "Binary", "Variables"):
            if value.strip():
                raise RawError(f"{path}: unparsed header line {line!r}")
            if key != "Variables":
                break
            header["Variables"], position = _read_variables(
                content, position, header, path)
            continue
        if key not in HEADER_KEYS:
            raise RawError(f"{path}: unparsed header line {line!r}")
        header[key] = value.strip()

    section = key
    for required in ("Plotname", "Flags", "No. Variables", "No. Points",
                     "Variables"):
        if required not in header:
            raise RawError(f"{path}: header has no {required!r} line")
    flags = header["Flags"].lower().split()
    unknown = set(flags) - KNOWN_FLAGS
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: unsupported flags {header['Flags']!r}")

    plot = Plot(title=header.get("Title", ""),
                plotname=header["Plotname"],
                flags=flags,
                variables=header["Variables"])
    points = _count(header["No. Points"], "No. Points", path)

    if section == "Values":
        table, position = _ascii_values(content, position, plot, points, path)
    else:
        table, position = _binary_values(content, position, plot, points, path)

    for column, (name, kind) in enumerate(plot.variables):
        vector = table[:, column].copy()
        # The scale of an ac plot is stored as complex with a zero
        # imaginary part. It is returned as real so it can be used as a
        # frequency axis directly.
        if plot.complex and kind == "frequency" and not vector.imag.any():
            vector = vector.real.copy()
        plot.data[name] = vector
    return plot, position


def _read_variables(content, position, header, path):
    if "No. Variables" not in header:
        raise RawError(f"{path}: variable list comes before 'No. Variables'")
    count = _count(header["No. Variables"], "No. Variables", path)
    if count == 0:
        raise RawError(f"{path}: plot has no variables")

    variables = []
    for index in range(count):
        line, position = _next_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: bad variable line {line!r}, "
                           f"expected variable {index} of {count}")
        variables.append((fields[1], fields[2]))
    names = [name.lower() for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated variable name in {names}")
    return variables, position


# ----------------------------------------------------------------------
# Data sections
# ----------------------------------------------------------------------

def _ascii_values(content, position, plot, points, path):
    width = len(plot.variables)

    # values run up to the next plot header or the end of the file
    found = NEXT_PLOT.search(content, position)
    end = found.start() if found else len(content)
    tokens = content[position:end].decode("latin-1").split()

    if len(tokens) != points * (width + 1):
        raise RawError(f"{path}: plot {plot.plotname!r} holds {len(tokens)} "
                       f"fields, {points} points of {width} variables need "
                       f"{points * (width + 1)}")

    dtype = complex if plot.complex else float
    table = np.empty((points, width), dtype=dtype)
    for point in range(points):
        row = tokens[point * (width + 1):(point + 1) * (width + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is labelled {row[0]!r}")
        for column, token in enumerate(row[1:]):
            table[point, column] = _ascii_number(token, plot.complex, path)
    return table, end


def _ascii_number(token, is_complex, path):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(
            NUMBER.fullmatch(part) for part in parts):
        raise RawError(f"{path}: not a {'complex' if is_complex else 'real'} "
                       f"value: {token!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])


def _binary_values(content, position, plot, points, path):
    width = len(plot.variables)
    dtype = np.dtype("<c16") if plot.complex else np.dtype("<f8")
    size = points * width * dtype.itemsize
    if position + size > len(content):
        raise RawError(f"{path}: plot {plot.plotname!r} is truncated, "
                       f"{len(content) - position} of {size} data bytes")
    table = np.frombuffer(content, dtype=dtype, count=points * width,
                          offset=position).reshape(points, width)
    return table.astype(complex if plot.complex else float), position + size
